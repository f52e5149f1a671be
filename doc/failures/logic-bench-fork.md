# logic: fork in a testbench task

The handover cases first started their reference drift from a fork ... join_none inside the case task. With that
version every later case went wrong: the window readings and the bench's own expectations disagreed on codes
that had passed before (44 failed checks over 14 cases, make logic-bench). The drift now starts from an always
block armed by the case and disarmed at every restart, and the failures went away. The cause inside Verilator
was not traced further.
