"""Figures of the step bench (benches/blocks/steps.sp) from its waveform file."""
import sys
import numpy as np

d = np.genfromtxt(sys.argv[1], names=True)
vdd = float(sys.argv[2])
t = d['time']
cols = d.dtype.names
vin, out1, far1, out2, ib1, ib2 = (d[c] for c in cols[1:7])
t0, tl = 30e-6, 10e-6
levels = [vdd - 0.3, vdd - 0.8, vdd - 0.3, 0.3, 0.8, 0.3, vdd - 0.3]
names = ['top_fall', 'top_rise', 'full_fall', 'bot_rise', 'bot_fall', 'full_rise']


def at(x, tt):
    return float(np.interp(tt, t, x))


for k, name in enumerate(names):
    ts = t0 + k * tl
    old, new = levels[k], levels[k + 1]
    w = (t >= ts) & (t < ts + tl)
    tw = t[w]
    # delay: near end leaves 10% of the step
    x = (out1[w] - old) / (new - old)
    i = np.argmax(x >= 0.1)
    delay = (tw[i] - ts) * 1e9 if x[i] >= 0.1 else 1e9
    far_err = abs(at(far1, ts + 5e-6) - new) * 1e3
    end1 = at(out1, ts + tl - 0.1e-6)
    # 10 pF: overshoot beyond the new level, and the swings beyond +-1 mV after arrival
    y = (out2[w] - new) * np.sign(new - old)
    arrive = np.argmax(y >= -1e-3)
    ya = y[arrive:]
    over = max(0.0, ya.max()) * 1e3
    state, swings = 0, 0
    for v in ya:
        s = 1 if v > 1e-3 else (-1 if v < -1e-3 else 0)
        if s != 0 and s != state:
            swings += 1
            state = s
    ipk1 = ib1[w].max() * 1e6
    ipk2 = ib2[w].max() * 1e6
    print(f"{name}_delay_ns = {delay:.1f}")
    print(f"{name}_far_err_mv = {far_err:.3f}")
    print(f"{name}_end_v = {end1:.4f}")
    print(f"{name}_over10p_mv = {over:.2f}")
    print(f"{name}_swings10p = {swings}")
    print(f"{name}_iboost_line_ua = {ipk1:.2f}")
    print(f"{name}_iboost_10p_ua = {ipk2:.2f}")
# boost at rest (end of the last level), both channels
print(f"iboost_rest_na = {max(at(ib1, t[-1]), at(ib2, t[-1])) * 1e9:.2f}")
