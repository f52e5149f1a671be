# loop: VCO runs off the whole deck once the amplitude detector was placed

The loop bench picks the band code and the first vctrl from runs of the VCO alone, with its readers as 77 fF a
side. With ampdet on the tank (6.6 fF of input capacitance at typ, benches/blocks/ampdet.sp, schematic) and the
tank route grown from 24 to 28 fF a side for the fourth reader, the whole deck at typ read 6.3589 GHz at code 11
and 0.531 V, about 42 MHz below the VCO run's aim (loop start runs at typ outside signoff, on the signoff header
and netlist, schematic). The open-loop runs at divider counts 0 and 1 then lay 40 MHz apart after the vctrl
correction between them, the feedback edge moved by 218 ps for one count, and the bench stopped on its own check.
With 88 fF the whole deck still read about 10 MHz below the VCO run at the same vctrl, so the readers are now 92 fF
a side. The rest of the difference (2.4 MHz at slow, 3.5 MHz at typ) is the reference's own pull on the tank and is
taken out by the first open-loop run.
