# dzcp: switches biased as cascodes were too slow

To reduce the charge shared into vctrl, the pump switches were driven between the supply and cascode levels (vcasp near 0.35 to 0.5 V, vcasn near 0.78 V, each taken from a diode on an rppd drop of 0.18 V), so that the mirror drains would swing only about 0.2 V. The pull-down of the up-switch driver had its source at vcasp and only 0.6 to 0.7 V of gate drive, so the switch gate took about 400 ps to fall and the 300 uA up branch barely turned on in a 400 ps pulse (search slope 102 uA against 428 uA for down). At the slow corner the dc currents also fell by about 10 %, because the cascode drop eats into the 0.19 V of headroom at vctrl 0.95 V. The switches are driven rail to rail again by kit gates, and the charge sharing is balanced instead (see dzcp-search-offset).
