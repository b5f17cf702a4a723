from dartrim.model import BITS, NOISE_GROUPS, OUTPUTS, PTAT_SHARE, RC_UNITS, Z_BITS, Parameters, Sink


def ideal_sink(**changes):
    # vbe of 0.62 V at 27 C falling 1.6 mV/K, m1's vgs without a density or body term, and an rc
    # that puts 0.64 uA through 53 units at 27 C
    values = dict(
        vbe=(0.62, -1.6e-3, 0.0, 0.0),
        gate=((0.9, -1.2e-3, 0.0, 0.0), (0.0,) * 4, (0.0,) * 4),
        body=((0.0,) * 3, (0.0,) * 3),
        rc_unit_ohm=0.62 / 0.64e-6 / (RC_UNITS - 7),
        rc_unit_tc1=0.0,
        rc_unit_tc2=0.0,
        rc_weights=tuple(float(2**bit) for bit in range(Z_BITS)),
        rc_switch_ohm=(0.0,) * Z_BITS,
        rc_switch_tc1=0.0,
        rc_switch_tc2=0.0,
        sink_gain=(1.0, 0.0, 0.0),
        ptat_gain=(PTAT_SHARE, 0.0, 0.0),
        ctat_gain=(1.0, 0.0, 0.0),
        supply=0.0,
    )
    return Sink(**(values | changes))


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
        sink=ideal_sink(),
    )
    return Parameters(**(values | changes))
