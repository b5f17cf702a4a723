import sys

from benches.model import CIRCUITS, FORCED, RC_FORCED, RC_TAPS, TAP_NAMES, string_resistances
from benches.session import BenchError, Session, circuit, signoff_paths
from dartrim import model


def run():
    header, netlist, folder = signoff_paths()
    title, includes, code = CIRCUITS["array"]
    (folder / "array.cir").write_text(circuit(title, header, netlist, includes, code))

    # the model bench's string and rc fits alone, each string driven by its bench current
    with Session(folder, "weights") as session:
        session.run(f"source {folder / 'array.cir'}")
        session.run(
            f"alterparam code = {model.HIGHEST_CODE}", f"alterparam zcode = {model.HIGHEST_Z_CODE}", "reset", "op"
        )
        taps = session.values("taps", *[f"v(xcore.{name})" for name in TAP_NAMES])
        rc_taps = session.values("rc_taps", *[f"v(xrc.{name})" for name in RC_TAPS])
        string, rc, _ = string_resistances(session)

    switches = model.segment_switches(dict(zip(TAP_NAMES, taps)), FORCED)
    rc_switches = model.segment_switches(dict(zip(RC_TAPS, rc_taps)), RC_FORCED, model.Z_SEGMENTS)
    weights = model.fit_weights(string, switches, string[0] / model.STRING_UNITS)
    rc_weights = model.fit_weights(rc, rc_switches, rc[0] / model.RC_UNITS, model.Z_BITS)
    return weights, rc_weights


def main():
    try:
        weights, rc_weights = run()
    except (BenchError, OSError, ValueError) as error:
        print(f"weights bench: {error}", file=sys.stderr)
        return 1

    for bit, weight in enumerate(weights):
        print(f"weight_ratio = {weight / 2**bit:.5f}")
    for bit, weight in enumerate(rc_weights):
        print(f"rc_weight_ratio = {weight / 2**bit:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
