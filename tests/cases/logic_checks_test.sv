// ----------------------------------------------------------------------------
// logic_checks_test.sv    Known answers of the testbench judgements
// ----------------------------------------------------------------------------

module logic_checks_test;
  import logic_checks::*;

  localparam real VLO = 0.4, VHI = 0.8, MARGIN = 0.01;

  initial begin
    // band search readings: above, below, inside, near an edge
    $display("above_hi = %0d", reading_right(0.90, 1, 0, VLO, VHI, MARGIN));
    $display("above_lo = %0d", reading_right(0.90, 0, 1, VLO, VHI, MARGIN));
    $display("above_in = %0d", reading_right(0.90, 0, 0, VLO, VHI, MARGIN));
    $display("below_lo = %0d", reading_right(0.20, 0, 1, VLO, VHI, MARGIN));
    $display("below_hi = %0d", reading_right(0.20, 1, 0, VLO, VHI, MARGIN));
    $display("inside_in = %0d", reading_right(0.60, 0, 0, VLO, VHI, MARGIN));
    $display("inside_hi = %0d", reading_right(0.60, 1, 0, VLO, VHI, MARGIN));
    $display("edge_high_hi = %0d", reading_right(0.805, 1, 0, VLO, VHI, MARGIN));
    $display("edge_high_in = %0d", reading_right(0.795, 0, 0, VLO, VHI, MARGIN));
    $display("edge_high_lo = %0d", reading_right(0.805, 0, 1, VLO, VHI, MARGIN));
    $display("edge_low_lo = %0d", reading_right(0.395, 0, 1, VLO, VHI, MARGIN));
    $display("edge_low_hi = %0d", reading_right(0.395, 1, 0, VLO, VHI, MARGIN));
    $display("both = %0d", reading_right(0.60, 1, 1, VLO, VHI, MARGIN));
    $display("rail_high_hi = %0d", reading_right(9.0, 1, 0, VLO, VHI, MARGIN));
    $display("rail_low_lo = %0d", reading_right(-9.0, 0, 1, VLO, VHI, MARGIN));

    // DAC steps
    $display("dac_up_high = %0d", dac_step_right(32, 33, 0.81, VLO, VHI, 0.005, 5.0e-6, 3.99e-6));
    $display("dac_up_low = %0d", dac_step_right(32, 33, 0.39, VLO, VHI, 0.005, 5.0e-6, 3.99e-6));
    $display("dac_down_low = %0d", dac_step_right(32, 31, 0.39, VLO, VHI, 0.005, 5.0e-6, 3.99e-6));
    $display("dac_down_high = %0d", dac_step_right(32, 31, 0.81, VLO, VHI, 0.005, 5.0e-6, 3.99e-6));
    $display("dac_up_inside = %0d", dac_step_right(32, 33, 0.60, VLO, VHI, 0.005, 5.0e-6, 3.99e-6));
    $display("dac_two = %0d", dac_step_right(32, 34, 0.81, VLO, VHI, 0.005, 5.0e-6, 3.99e-6));
    $display("dac_soon = %0d", dac_step_right(32, 33, 0.81, VLO, VHI, 0.005, 2.0e-6, 3.99e-6));

    // amp steps
    $display("amp_up_low = %0d", amp_step_right(8, 9, 0.57, 0.576, 0.624, 0.001, 5.0e-6, 3.99e-6));
    $display("amp_up_high = %0d", amp_step_right(8, 9, 0.63, 0.576, 0.624, 0.001, 5.0e-6, 3.99e-6));
    $display("amp_down_high = %0d", amp_step_right(8, 7, 0.63, 0.576, 0.624, 0.001, 5.0e-6, 3.99e-6));
    $display("amp_down_low = %0d", amp_step_right(8, 7, 0.57, 0.576, 0.624, 0.001, 5.0e-6, 3.99e-6));
    $display("amp_soon = %0d", amp_step_right(8, 9, 0.57, 0.576, 0.624, 0.001, 1.0e-6, 3.99e-6));

    // extremes, in both orders
    $display("larger_ab = %g", larger(1.5, 2.5));
    $display("larger_ba = %g", larger(2.5, 1.5));
    $display("smaller_ab = %g", smaller(-1.5, 2.5));
    $display("smaller_ba = %g", smaller(2.5, -1.5));
    $display("inside_mid = %0d", between(0.6, VLO, VHI));
    $display("inside_out = %0d", between(0.9, VLO, VHI));
    $finish(0);
  end
endmodule
