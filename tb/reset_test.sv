// ----------------------------------------------------------------------------
// reset_test.sv    Known outputs after reset from unknown inputs
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module reset_test;

  localparam int OUTPUTS      = 13;
  localparam int RESET_CYCLES = 8;
  localparam int RUN_CYCLES   = 4000;

  logic        clk, rst_n;
  logic [2:0]  paddr;
  logic        psel, penable, pwrite;
  logic [15:0] pwdata, prdata;
  logic        hi, lo, far, act, ahi, alo;
  logic [4:0]  band;
  logic [5:0]  dac;
  logic [3:0]  amp;
  logic        ss_en, fll_en, trk, pre, pfd_rst, clr, pd, det_en, lock;

  coatrap_ctrl dut (.*);

  int seed = 20240611;
  int unknown_outputs = 0;
  bit seen_unknown [OUTPUTS];

  // ---------------------------------------------------------------- stimulus
  initial begin
    clk = 1'b0;
    forever #5 clk = !clk;
  end

  task automatic unknown_inputs();
    {paddr, psel, penable, pwrite, pwdata} = 'x;
    {hi, lo, far, act, ahi, alo} = 'x;
  endtask

  task automatic random_inputs();
    {paddr, psel, penable, pwrite} = $random(seed);
    pwdata = $random(seed);
    {hi, lo, far, act, ahi, alo} = $random(seed);
  endtask

  // ---------------------------------------------------------------- outputs, each counted once
  function automatic void look();
    logic [OUTPUTS-1:0] unknown;

    unknown = {$isunknown(prdata), $isunknown(band), $isunknown(dac), $isunknown(amp), $isunknown(ss_en),
               $isunknown(fll_en), $isunknown(trk), $isunknown(pre), $isunknown(pfd_rst), $isunknown(clr),
               $isunknown(pd), $isunknown(det_en), $isunknown(lock)};
    for (int k = 0; k < OUTPUTS; k++) begin
      if (unknown[k] && !seen_unknown[k]) begin
        seen_unknown[k] = 1;
        unknown_outputs++;
        $display("unknown output %0d (from prdata down) at %0t", OUTPUTS - 1 - k, $time);
      end
    end
  endfunction

  initial begin
    for (int k = 0; k < OUTPUTS; k++) seen_unknown[k] = 0;

    // reset with every input unknown, then random, released between clock edges
    rst_n = 1'bx;
    unknown_inputs();
    #3 rst_n = 1'b0;
    repeat (RESET_CYCLES) @(posedge clk);
    repeat (RESET_CYCLES) begin
      @(negedge clk);
      random_inputs();
    end
    #2 rst_n = 1'b1;

    repeat (RUN_CYCLES) begin
      @(negedge clk);
      look();
      random_inputs();
    end

    $display("unknown_outputs = %0d", unknown_outputs);
    if (unknown_outputs != 0) $fatal(1, "reset test: outputs unknown after reset");
    $finish(0);
  end

endmodule
