from dartrim.model import BITS, NOISE_GROUPS, OUTPUTS, Parameters


def ideal(**changes):
    # an ideal core: exact binary weights, no switches, no offset, unit gains, and a string that
    # makes its thermal noise and nothing else
    values = dict(
        corner="tt",
        nf=1.0,
        tnf=0.0,
        unit_ohm=850.0,
        unit_tc1=0.0,
        unit_tc2=0.0,
        weights=tuple(float(2**bit) for bit in range(BITS)),
        switch_ohm=(0.0,) * BITS,
        switch_tc1=0.0,
        switch_tc2=0.0,
        offset_v=0.0,
        gains={name: 1.0 for name in OUTPUTS},
        supply=0.0,
        pair_source_v=0.07,
        noise={group: {"flicker": 0.0, "slope": 1.0, "white": 1.0 if group == "string" else 0.0}
               for group in NOISE_GROUPS},
    )
    return Parameters(**(values | changes))
