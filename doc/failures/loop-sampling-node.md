# loop: open-loop run read a node the sampler no longer has

The open-loop runs read the sampling instant from node track of sspd. The redesigned sampler drives its switches
from trk, so ngspice saved no vector and every corner failed with "no writable vector found" (loop bench at typ,
slow and fast, schematic). The switches are NMOS on trk, so the sample is taken on the falling edge of trk. The
bench now reads that edge, and every save list is checked against the raw file, so a renamed node fails with its
name.
