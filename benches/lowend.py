# ---------------------------------------------------------------------------------------------
# lowend.py: command bench: the 100 pA error when hot
# ---------------------------------------------------------------------------------------------
"""lowend: trim at 27 C and 0.6 V, then the rate at 100 pA at the row's temperature (70 C) and
the corner's supply (rows lowend_hot, lowend_hot_fast); err_pct = |f(100 pA)/(g_trim*100 pA) - 1|."""
from somarun import Corner, default_code

from measure.rates import lowend_err_pct


def main():
    corner = Corner()
    code, gain, _, _ = corner.trim(default_code())
    f = corner.rates(code, [1e-10], temp=corner.temp, vdd=corner.vdd)[1e-10]
    print(f"code = {code}")
    print(f"rate_100pa_hz = {f:.6g}")
    print(f"err_pct = {lowend_err_pct(f, gain * 1e12):.4g}")


if __name__ == "__main__":
    main()
