# ----------------------------------------------------------------------------
# divstate.py    Divide-by-32 state presets
# ----------------------------------------------------------------------------
"""Node voltages that start the div2, div2, div8 chain of the top level at a given count.

count = b0 + 2 b1 + 4 b2 + 8 b3 + 16 b4, with the first div2 as b0 and the div8's three TSPC stages as b2 to b4.
The node levels follow the state tables of div2.sp and div8.sp.
"""

SWING = 0.4
COUPLING = 0.76
CLOCK_STEP = 0.15


def bits(count):
    if not 0 <= count <= 31 or int(count) != count:
        raise ValueError(f"divider count {count} is outside 0..31")
    return [(int(count) >> bit) & 1 for bit in range(5)]


def preset(count, vdd, vclock, tank):
    """.ic voltages (node name under xpll) for count, with the tank's differential voltage at t = 0.

    vclock is the div2 clock-gate bias, v(ibn_div). A tank above zero at t = 0 holds the first div2's master
    transparent, so its master is then the inverse of its output.
    """
    b0, b1, b2, b3, b4 = bits(count)
    cml = lambda level: vdd - SWING + level * SWING
    first_master = b0 ^ 1 if tank > 0 else b0
    second_master = b0 ^ b1

    nodes = {
        # first div2, clock gates follow the tank through the coupling divider
        "xpll.xdiv2a.clkp": vclock + COUPLING * tank / 2,
        "xpll.xdiv2a.clkn": vclock - COUPLING * tank / 2,
        "xpll.div2p": cml(b0), "xpll.div2n": cml(1 - b0),
        "xpll.xdiv2a.mp": cml(first_master), "xpll.xdiv2a.mn": cml(1 - first_master),

        # second div2, clocked by the first one's output
        "xpll.xdiv2b.clkp": vclock - CLOCK_STEP + 2 * CLOCK_STEP * b0,
        "xpll.xdiv2b.clkn": vclock + CLOCK_STEP - 2 * CLOCK_STEP * b0,
        "xpll.div4p": cml(b1), "xpll.div4n": cml(1 - b1),
        "xpll.xdiv2b.mp": cml(second_master), "xpll.xdiv2b.mn": cml(1 - second_master),
    }

    # TSPC stages: stage n is clocked by the previous bit's inverse and holds the inverse of its own bit
    for stage, (clock_bit, bit) in enumerate([(b1, b2), (b2, b3), (b3, b4)], start=1):
        nodes[f"xpll.xdiv8.q{stage}"] = vdd * (1 - bit)
        nodes[f"xpll.xdiv8.lat{stage}"] = vdd * clock_bit * bit
        nodes[f"xpll.xdiv8.pre{stage}"] = vdd * (clock_bit | bit)
    return nodes
