# model: nominal varactor curve at twice the Kvco asked for

The nominal parameter generator scaled the tanh varactor curve by the whole window span where half of it was
meant, so a file asked for 110 MHz/V over the window gave 220 MHz/V (tests/test_logic_bench.py, the Kvco test,
on the first version). Every logic-bench variant then covered about four code steps with its window instead of
two, which made the band-search position cases easy. The swing is now Kvco times half the window over
tanh(half window / width), and the test holds the window slope to 1 ppm of the request at 110 and 140 MHz/V.
