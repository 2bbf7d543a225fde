"""tempco: trim at 27 C and 0.6 V, then g_trim at 0, 27 and 70 C at that code (row tempco);
drift_pct = (max - min)/g(27 C)."""
from somarun import Corner, default_code

from measure.rates import drift_pct


def main():
    corner = Corner()
    code, gain, _, _ = corner.trim(default_code())
    gains = {27: gain}
    for temp in (0, 70):
        gains[temp] = corner.gain(code, temp=temp, vdd=0.6)
    for temp in (0, 27, 70):
        print(f"gain_{temp}c_khz_per_na = {gains[temp]:.5g}")
    print(f"code = {code}")
    print(f"drift_pct = {drift_pct(gains, 27):.4g}")


if __name__ == "__main__":
    main()
