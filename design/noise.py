import math

BOLTZMANN = 1.380649e-23


def pair_density(resistance, transconductance, temperature=300.0, gamma=1.0):
    # both load resistors plus the one conducting device of a latched pair, in A^2/Hz
    thermal = 4 * BOLTZMANN * temperature
    return 2 * thermal / resistance + thermal * gamma * transconductance


def trrandom_sigma(density, step):
    # a white current of density S held for steps of ts has variance S / (2 ts)
    return math.sqrt(density / (2 * step))


PAIRS = {
    "core drain pair": (2000.0, 11e-3),
    "latch output pair": (1200.0, 3.5e-3),
}


def main():
    step = 5e-12
    for name, (resistance, transconductance) in PAIRS.items():
        density = pair_density(resistance, transconductance)
        sigma = trrandom_sigma(density, step)
        print(f"{name}: S = {density:.3g} A^2/Hz, sigma = {sigma * 1e6:.2f} uA at ts = {step * 1e12:.0f} ps")


if __name__ == "__main__":
    main()
