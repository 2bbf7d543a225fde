# ---------------------------------------------------------------------------------------------
# tempco.py: command bench: trimmed gain over temperature
# ---------------------------------------------------------------------------------------------
"""tempco: trim at 27 C and 0.6 V, then g_trim at 0 and 70 C at that code (row tempco);
drift_pct = (max - min)/g(27 C), g(27 C) being the trim's own gain at that code.

The four transients (1 nA and 8 nA at 0 and 70 C) are independent and run side by side, two at
a time (benches/somarun.py), the two long 1 nA runs first.
"""
from somarun import Corner, default_code

from measure.rates import drift_pct


def main():
    corner = Corner()
    code, gain, _, _ = corner.trim(default_code())
    got = corner.gains([(code, temp, 0.6) for temp in (0, 70)])
    gains = {27: gain, 0: got[(code, 0, 0.6)], 70: got[(code, 70, 0.6)]}
    for temp in (0, 27, 70):
        print(f"gain_{temp}c_khz_per_na = {gains[temp]:.5g}")
    print(f"code = {code}")
    print(f"drift_pct = {drift_pct(gains, 27):.4g}")


if __name__ == "__main__":
    main()
