# logic: testbench build of 10 GB

The first logic testbench called the plant's parameter reader from every case, and the bench's own reader and
settled-vctrl search from several tasks. Verilator copies a task or function into every place that calls it
(no_inline_task is refused for functions that touch module variables), so the reader was copied some 150 times:
verilator_bin ran 16 CPU-minutes and g++ reached 10 GB on one file before the build was stopped (make
logic-bench, first version). Each reader now has one caller: the plant reads new files at the start of a
reference period when a bench sets its reload flag, the bench reads its own copy in one always block, and the
settled vctrl of the live codes is kept up to date in another. The build takes about 2.5 CPU-minutes.
