# loop: preset runs over their share of the CPU budget

The first start-up of the loop bench presets vdc and vg from a 250 ns VCO run at code 16, searched the band with
two open-loop runs of the whole deck at each code (21 ns each), refined vctrl with two more and measured the
settling drift in a second 250 ns VCO run. In CI this came to 11.5 CPU-minutes a corner, against about 5 left
beside the 500 ns loop.

The next try ran every VCO run with its real readers (sspd with the reference, buf, first div2): one run from
the operating point at code 16, one short run at each new code, one run at the chosen code for drift and gain,
then two open-loop runs of 16 ns. It took 500 CPU-seconds at typ (loop bench, schematic), because the VCO with
its readers costs 2.2 CPU-seconds a nanosecond, half the whole deck's 4.2, and its frequency still lay 8 MHz
below the whole deck's.

The VCO runs now hold the bare VCO with its bias and DAC and the readers as capacitance (0.6 CPU-seconds a
nanosecond), the open-loop runs last one reference period, and their frequency corrects the VCO run's. With
104 fF a side the VCO run read 77 MHz below the whole deck at typ, and with 84 fF 20 MHz below, so the second
open-loop run missed the aimed 150 ppm and read 57 ppm. The reader capacitance is now 77 fF, and a third
open-loop run on the secant of the first two is taken where the second lies more than 30 ppm from the aim. The
preset runs then took 174 CPU-seconds at typ (83 in four VCO runs, 91 in two open-loop runs).

With the amplitude detector placed, the same start took 252 CPU-seconds at typ (four VCO runs, three open-loop
runs of 55 CPU-seconds each) on a loaded machine. Two changes were tried to save the open-loop run at divider
count 1. First the count direction was taken as known (one count moves the feedback edge one VCO period earlier)
and checked by the final run; the count chosen (28) again moved the early frequency, and the start needed a third
run and landed at 110 ppm. Then the divider was held at count 0 in every run and the reference moved by whole VCO
periods instead, with the frequency still read over 6 to 11 ns. Both typ and slow then read 200 to 207 ppm, but the
reading was wrong: the tank runs about 4 MHz (600 ppm) faster once the reference starts (open-loop runs at typ,
code 9, reference at 6.0 and 10.5 ns, schematic), and the moved reference started only at 10.5 ns. The frequency is
now read over the first reference period from the reference's own start, and the VCO run's drift is taken over
the same window. The start then took two open-loop runs at typ (142 ppm) and three at slow (136 ppm), because the
whole deck's frequency moved 1.35 times as much with vctrl as the VCO run's gain predicts at slow; the third run
aims along the secant of the first two.
