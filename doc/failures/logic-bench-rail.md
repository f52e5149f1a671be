# logic: railed filter after the last band trial

The testbench rails the filter after each band decision, so that every trial starts from a railed one. Its first
version also railed it after the decision that ended the search, so amplitude calibration and handover started
from 1.19 V with no preset, the feedback edge was 1.05 ns off at handover, act set, and the loop went through a
relock before lock was declared 12.6 us after CTRL.en (cold start case, make logic-bench). The bench now rails
the filter only when another trial follows, and cold start locks in 9.7 us.
