# ---------------------------------------------------------------------------------------------
# trim.py: command bench: the production trim
# ---------------------------------------------------------------------------------------------
"""trim: the production trim at 27 C and 0.6 V (rows gain, gain_mismatch, trim_mim).

Rates over eight periods at 1 nA and 8 nA at the default code give the untrimmed gain; the
needed swing follows from gain ~ 1/dV, the code from VTHR(code) of a DC run of the divider at
this corner, and that code is measured; a neighbour is measured only if its gain misses
5.00 kHz/nA by more than half a step (measure/trim.py). The 1 nA and 8 nA transients of a code
run side by side, one thread each. With SIGNOFF_MIM set (row trim_mim) the MIM is 0.85 or 1.15 of
the kit's nominal (benches/somarun.py says why the nominal). Also prints the comparator's offset
at this corner and sample, from a DC sweep of the comparator alone.
"""
from somarun import Corner, default_code


def comparator_offset_mv(corner):
    """INP - INN where the comparator's output crosses VDD/2, INN = 0.1 V, INP swept down."""
    body = ["vdd vdd 0 {vdd}", "ib ibias 0 {ibias}", "cib ibias 0 1p",
            "xbias ibias pb nb ns vdd 0 bias", "vinn inn 0 0.1", "vinp inp 0 0.2",
            "xcmp inp inn out pb vdd 0 comparator"]
    control = ["dc vinp 0.2 0.0 -0.0002", "meas dc vsw when v(out)={vdd/2} cross=1",
               'echo "cmp_sw = $&vsw"']
    text = corner.deck(control, temp=27, vdd=0.6, fixture=False)
    text = text.replace(".control", "\n".join(body) + "\n.control", 1)
    _, log = corner.run(text, "cmp_offset")
    for line in log.splitlines():
        if line.startswith("cmp_sw"):
            return (float(line.split("=")[1]) - 0.1) * 1e3
    raise SystemExit("the comparator never switched in its DC sweep")


def main():
    corner = Corner()
    code, gain, untrimmed, trace = corner.trim(default_code())
    print("trace: " + ", ".join(f"code {c} -> {g:.4f} kHz/nA" for c, g in trace))
    print(f"code = {code}")
    print(f"codes_measured = {len(trace)}")
    print(f"gain_untrimmed_khz_per_na = {untrimmed:.5g}")
    print(f"gain_khz_per_na = {gain:.5g}")
    print(f"cmp_offset_mv = {comparator_offset_mv(corner):.4g}")


if __name__ == "__main__":
    main()
