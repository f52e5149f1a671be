# model: Verilator build time of the plant

Built with Verilator's default loop unrolling, the plant alone came to 7.6 MB of C++ and 99 CPU-seconds of
compilation, over half of a model bench's budget (plant runner at typ, model). The plant's loops over every band
code and grid point were unrolled. The benches now build with --unroll-count 1 --unroll-stmts 1 at -O1, which gives
1.3 MB, 17 CPU-seconds for the plant (23 with the logic) and the same run speed. At -O0 the build took 28 seconds
but a 22 ms ramp would have run about eight times slower.
