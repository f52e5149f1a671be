# sspd: follower output starved the pump pair

The first sampler took the hold switches straight from the NMOS isolation followers, whose gates were re-biased at vdd.
Body effect put the follower outputs near 0.53 V at typ (0.55 V at slow), so the pair tail sat at 0.09 V and the pump gave 0.9 uA/rad instead of 6 uA/rad.
The follower output cannot rise further without a gate above vdd.
The followers now drive the sampler through a second cap_cmim, and the sampler is re-biased with rppd at 0.65 vdd, which leaves the tail 0.25 to 0.3 V at slow.
