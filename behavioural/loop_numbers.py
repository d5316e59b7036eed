"""Small-signal numbers of the sub-sampling loop from the behavioural model values."""
import numpy as np
from scipy import optimize, signal

BASE = dict(gm=20e-6, slope=2.3e9, tau_p=2e-9, t_ref=20e-9, kvco_per_f=0.42,
            r=3.5e3, c1=100e-12, c2=4e-12, r_switch=100.0, t_track=100e-12, c_wire=0.2e-12,
            t_bias=1e-9, t_pulse=0.4e-9 + 1.0e-9)


def loop_gain(f, p, lags=True):
    s = 2j * np.pi * f
    z_filter = 1 / (1 / (p["r"] + 1 / (s * p["c1"])) + s * p["c2"])
    z = 1 / (1 / (p["r_switch"] + z_filter) + s * p["c_wire"])
    k = p["gm"] * p["slope"] * p["tau_p"] / p["t_ref"] * p["kvco_per_f"]
    gain = k * z / s / (1 + s * p["t_bias"])
    if lags:
        gain = gain * np.exp(-s * (p["t_ref"] / 2 + p["t_pulse"] + p["t_track"]))
    return gain


def numbers(p, lags=True):
    fc = optimize.brentq(lambda f: abs(loop_gain(f, p, lags)) - 1, 1e4, 1e9)
    pm = 180 + np.degrees(np.angle(loop_gain(fc, p, lags)))
    f = np.logspace(4, 8.5, 20000)
    h = np.abs(loop_gain(f, p, lags) / (1 + loop_gain(f, p, lags)))
    above = np.where(h >= 1 / np.sqrt(2))[0]
    f3db = f[above[-1]]
    peaking = 20 * np.log10(h.max())
    return fc, pm, f3db, peaking


def pade(delay, n):
    from math import factorial
    c = [factorial(2 * n - k) * factorial(n) / (factorial(2 * n) * factorial(k) * factorial(n - k))
         for k in range(n + 1)]
    num = [c[k] * (-delay) ** k for k in range(n, -1, -1)]
    den = [c[k] * delay ** k for k in range(n, -1, -1)]
    return np.array(num), np.array(den)


def step_settle(p, step=80e-12, band=20e-12, t_end=4e-6):
    # error response 1/(1+L) with a Pade delay, continuous time
    k = p["gm"] * p["slope"] * p["tau_p"] / p["t_ref"] * p["kvco_per_f"]
    r, c1, c2, rs = p["r"], p["c1"], p["c2"], p["r_switch"]
    # Z(s) without the wire cap: (rs + (1+s r c1)/(s(c1+c2)(1+s r c1 c2/(c1+c2))))
    cs = c1 * c2 / (c1 + c2)
    num_z = np.polyadd(np.polymul([rs], np.polymul([c1 + c2, 0], [r * cs, 1])), [r * c1, 1])
    den_z = np.polymul([c1 + c2, 0], [r * cs, 1])
    num_d, den_d = pade(p["t_ref"] / 2 + p["t_pulse"] + p["t_track"], 4)
    num_l = np.polymul(np.polymul([k], num_z), num_d)
    den_l = np.polymul(np.polymul(np.polymul(den_z, [1, 0]), [p["t_bias"], 1]), den_d)
    num_e = den_l
    den_e = np.polyadd(den_l, num_l)
    t = np.linspace(0, t_end, 40001)
    _, e = signal.step((num_e, den_e), T=t)
    e = e * step
    out = np.where(np.abs(e) > band)[0]
    return t[out[-1] + 1] if len(out) else 0.0, e.min(), t, e


def report(name, p):
    fc, pm, f3, pk = numbers(p)
    fc0, pm0, _, _ = numbers(p, lags=False)
    ts, undershoot, _, _ = step_settle(p)
    print(f"{name}: crossover_mhz = {fc/1e6:.3f}, phase_margin_deg = {pm:.1f}"
          f" (without lags {pm0:.1f}), closed_loop_3db_mhz = {f3/1e6:.3f},"
          f" peaking_db = {pk:.2f}, settle_80ps_to_20ps_ns = {ts*1e9:.0f},"
          f" overshoot_ps = {-undershoot*1e12:.1f}")
    return fc, pm, f3


if __name__ == "__main__":
    print("loop_constant_per_s =",
          BASE["gm"] * BASE["slope"] * BASE["tau_p"] / BASE["t_ref"] * BASE["kvco_per_f"])
    report("built 3.5k/100p/4p", BASE)
    report("plan 7k/48p/2p", dict(BASE, r=7e3, c1=48e-12, c2=2e-12))
    report("3.5k/100p/4p, behavioural sampled slope 2.138 mV/ps", dict(BASE, slope=2.138e9))
    report("3.5k/100p/4p, no switch", dict(BASE, r_switch=0.0))

    # proposal: closed-loop -3 dB at 2.1 MHz, zero at crossover/3, C2 = C1/25
    def miss(r):
        fc, _, _, _ = numbers(dict(BASE, r=r))
        c1 = 3 / (2 * np.pi * r * fc)
        _, _, f3, _ = numbers(dict(BASE, r=r, c1=c1, c2=c1 / 25))
        return f3 - 2.1e6
    r_new = optimize.brentq(miss, 2e3, 2e4)
    fc, _, _, _ = numbers(dict(BASE, r=r_new))
    c1_new = 3 / (2 * np.pi * r_new * fc)
    print(f"proposal: r = {r_new:.0f}, c1 = {c1_new*1e12:.1f}p, c2 = {c1_new/25*1e12:.2f}p")
    report("proposal exact", dict(BASE, r=r_new, c1=c1_new, c2=c1_new / 25))
    for r, c1, c2 in [(4.2e3, 88e-12, 3.5e-12), (4.3e3, 82e-12, 3.3e-12)]:
        report(f"rounded {r/1e3:.1f}k/{c1*1e12:.0f}p/{c2*1e12:.1f}p", dict(BASE, r=r, c1=c1, c2=c2))
