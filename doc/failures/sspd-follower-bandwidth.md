# sspd: follower pole set the held gain

The first redesign drove the switch and a 30 fF hold capacitor straight from the isolation followers (24 um, 430 uA). The follower output carried 120 to 130 fF, so its pole sat near 6 to 7 GHz, and an AC analysis of the front end at 6.4 GHz (schematic) gave a held gain of 0.86 to 1.09 of typical over typ, slow, fast, slow_cold and fast_hot. The sampler testbench read 8.13, 8.96 and 9.91 mV/ps of held slope at slow, typ and fast. Raising the follower current to 800 uA only narrowed this to 0.91 to 1.05. The followers now drive the hold capacitor through a 60 fF MIM, so they see the series combination and the sampled gain is a MIM ratio, with 0.13 um sink devices to cut the junction load. The AC spread became 0.96 to 1.03 over all seven corners, the remaining part being the MOS share of the hold node against the MIM corner.
