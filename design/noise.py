import math

BOLTZMANN = 1.380649e-23


def pair_density(resistance, transconductance, temperature=300.0, gamma=1.0):
    # both load resistors plus the one conducting device of a latched pair, in A^2/Hz
    thermal = 4 * BOLTZMANN * temperature
    return 2 * thermal / resistance + thermal * gamma * transconductance


def amplifier_density(resistance, transconductance, temperature=300.0, gamma=1.0):
    # a linear pair at balance, where both devices conduct, in A^2/Hz
    thermal = 4 * BOLTZMANN * temperature
    return 2 * (thermal / resistance + thermal * gamma * transconductance)


def resistor_voltage_density(resistance, temperature=300.0):
    # in V^2/Hz, for a source in series with the resistor
    return 4 * BOLTZMANN * temperature * resistance


def resistor_current_density(resistance, temperature=300.0):
    # in A^2/Hz, the same noise as a current across the resistor
    return 4 * BOLTZMANN * temperature / resistance


def floating_density(total):
    # A current source across two nodes moves their difference by twice its value, while the
    # physical noise currents of the two nodes add in power, so the floating source carries a
    # quarter of their summed density.
    return total / 4


# Each source holds its value for 40 ps, so its density stays within 1.6 dB of S up to 8 GHz, above
# the widest bandwidth of a node it drives (about 5 GHz). ngspice restarts at 0.5 ps after every new
# value, and a 40 ps hold costs 11 steps where two 20 ps holds cost 14. On a node with one pole at
# 5 GHz the held noise gives 83 % of the rms of white noise (91 % at 2.5 GHz), against 91 % with 20 ps.
STEP = 40e-12


def trrandom_sigma(density, step):
    # a white current of density S held for steps of ts has variance S / (2 ts)
    return math.sqrt(density / (2 * step))


PAIRS = {
    "core drain pair": (2000.0, 11e-3),
    "latch output pair": (1200.0, 3.5e-3),
}

# first stage of the input buffer, op of the chain at tt with the pins at rest: each device carries
# 0.58 mA at a gm of 8.5 mS, and its load drops 0.58 V, so 1.0 kohm with the resistor heads
AMPLIFIERS = {
    "input pair": (1000.0, 8.5e-3),
}

SOURCES = {
    "50 ohm source": 50.0,
}


def main():
    step = STEP
    for name, (resistance, transconductance) in PAIRS.items():
        density = pair_density(resistance, transconductance)
        sigma = trrandom_sigma(floating_density(density), step)
        print(f"{name}: S = {density:.3g} A^2/Hz, sigma = {sigma * 1e6:.2f} uA across the pair at ts = "
              f"{step * 1e12:.0f} ps")
    for name, (resistance, transconductance) in AMPLIFIERS.items():
        density = amplifier_density(resistance, transconductance)
        sigma = trrandom_sigma(floating_density(density), step)
        print(f"{name}: S = {density:.3g} A^2/Hz, sigma = {sigma * 1e6:.2f} uA across the pair at ts = "
              f"{step * 1e12:.0f} ps")
    for name, resistance in SOURCES.items():
        voltage = trrandom_sigma(resistor_voltage_density(resistance), step)
        density = resistor_current_density(resistance)
        sigma = trrandom_sigma(density, step)
        print(f"{name}: S = {density:.3g} A^2/Hz, sigma = {sigma * 1e6:.2f} uA across it "
              f"({voltage * 1e3:.3f} mV in series) at ts = {step * 1e12:.0f} ps")


if __name__ == "__main__":
    main()
