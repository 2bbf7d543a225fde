# ---------------------------------------------------------------------------------------------
# supply.py: command bench: trimmed gain over supply
# ---------------------------------------------------------------------------------------------
"""supply: trim at 0.6 V (and 27 C), then g_trim at 0.55, 0.6 and 0.65 V at that code and the
corner's temperature (row supply); drift_pct = (max - min)/g(0.6 V).

The transients of the supplies (1 nA and 8 nA each) are independent and run side by side, two at
a time (benches/somarun.py). Where the corner's temperature is the trim's 27 C, the 0.6 V gain is
the trim's own gain at that code (the same deck), and is not simulated again.
"""
from somarun import Corner, default_code

from measure.rates import drift_pct

SUPPLIES = (0.55, 0.6, 0.65)


def main():
    corner = Corner()
    code, gain, _, _ = corner.trim(default_code())
    gains = {0.6: gain} if corner.temp == 27 else {}
    todo = [v for v in SUPPLIES if v not in gains]
    got = corner.gains([(code, corner.temp, v) for v in todo])
    gains.update({v: got[(code, corner.temp, v)] for v in todo})
    for v in SUPPLIES:
        print(f"gain_{v * 1000:.0f}mv_khz_per_na = {gains[v]:.5g}")
    print(f"code = {code}")
    print(f"drift_pct = {drift_pct(gains, 0.6):.4g}")


if __name__ == "__main__":
    main()
