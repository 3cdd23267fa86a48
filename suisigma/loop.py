import sys

import numpy as np

from .spectrum import MODEL, sndr

W1T, C, W2T = 0.1, 0.28, 0.185
STEPS = 64


def run(u, w1t=W1T, c=C, w2t=W2T, steps=STEPS, forward=1.0):
    # the loop equations in full-scale units, with the dac moving half a clock after each decision
    # and the input reaching the second integrator reversed, with the dac's weight times forward
    x1 = x2 = 0.0
    dac = -1.0
    decided = np.empty(u.size)
    sampled = np.empty(u.size)
    first = np.empty(u.size)
    for clock, level in enumerate(u):
        sampled[clock] = x2
        first[clock] = x1
        decision = 1.0 if x2 > 0 else -1.0
        decided[clock] = decision
        for step in range(steps):
            if step == steps // 2:
                dac = decision
            x1 += -w1t * (level - dac) / steps
            x2 += -w2t * (x1 + c * (dac - forward * level)) / steps
    return decided, sampled, first


def ntf_denominator(g, ratio=C / W1T):
    # (1 - z^-1)^2 + g L(z), with L(z) the sampled loop filter for a dac pulse from T/2 to 3T/2
    # and ratio = c / (w1 T)
    return np.array([1.0, g * (0.125 + ratio / 2) - 2.0, 1.0 + 0.75 * g, g * (0.125 - ratio / 2)])


def main():
    clocks = MODEL.settle + MODEL.length
    tone_bin = 37
    u = 0.5 * np.sin(2 * np.pi * tone_bin / MODEL.length * (np.arange(clocks) - MODEL.settle))
    bits, x2, _ = run(u)
    gain = float(np.dot(bits, x2) / np.dot(x2, x2))
    g = gain * W1T * W2T
    poles = np.roots(ntf_denominator(g))
    print(f"comparator gain {gain:.3f}, g = {g:.4f}")
    print("ntf poles " + ", ".join(f"{abs(p):.3f} at {np.degrees(np.angle(p)):+.1f} deg" for p in poles))
    print(f"sndr {sndr(bits, MODEL, tone_bin).sndr_db:.1f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
