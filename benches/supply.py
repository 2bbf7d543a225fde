"""supply: trim at 0.6 V (and 27 C), then g_trim at 0.55, 0.6 and 0.65 V at that code and
the corner's temperature (row supply); drift_pct = (max - min)/g(0.6 V)."""
from somarun import Corner, default_code

from measure.rates import drift_pct


def main():
    corner = Corner()
    code, _, _, _ = corner.trim(default_code())
    gains = {v: corner.gain(code, temp=corner.temp, vdd=v) for v in (0.55, 0.6, 0.65)}
    for v in (0.55, 0.6, 0.65):
        print(f"gain_{v * 1000:.0f}mv_khz_per_na = {gains[v]:.5g}")
    print(f"code = {code}")
    print(f"drift_pct = {drift_pct(gains, 0.6):.4g}")


if __name__ == "__main__":
    main()
