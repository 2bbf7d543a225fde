# ---------------------------------------------------------------------------------------------
# linearity.py: command bench: INL after the trim
# ---------------------------------------------------------------------------------------------
"""linearity: trim, then rates at 100 pA, 300 pA, 1 nA, 3 nA, 10 nA at the trimmed code (row inl).

INL is the largest residual from a least-squares line with intercept, as % of the 10 nA rate. The
five transients are independent and run side by side, two at a time (benches/somarun.py).
"""
from somarun import Corner, default_code

from measure.rates import inl_pct

POINTS = [1e-10, 3e-10, 1e-9, 3e-9, 1e-8]


def main():
    corner = Corner()
    code, gain, _, _ = corner.trim(default_code())
    rates = corner.rates(code, POINTS)
    for current in POINTS:
        print(f"rate_{current * 1e12:.0f}pa_hz = {rates[current]:.6g}")
    print(f"code = {code}")
    print(f"inl_pct = {inl_pct(POINTS, [rates[c] for c in POINTS]):.4g}")


if __name__ == "__main__":
    main()
