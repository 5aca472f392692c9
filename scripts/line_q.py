"""Conductor-loss Q of a TopMetal2 microstrip over a Metal1 ground, from its impedance."""

import argparse
import math
import sys

ETA0 = 376.730313668
MU0 = 4e-7 * math.pi
LIGHT = 299792458.0

# BACK END
# Thickness and sheet resistance of the kit's typical interconnect table. The
# strip's bottom sits 9.73 um over Metal1's top: the oxides of Metal2 to Metal5,
# TopMetal1's 4.8 um, and Metal1's own 0.92 um oxide less its 0.42 um.
HEIGHT = 9.73e-6
THICKNESS = 3.0e-6
EPSILON = 4.1
STRIP_RHO = 0.011 * 3.0e-6     # TopMetal2, ohm m
GROUND_RHO = 0.110 * 0.42e-6   # Metal1, ohm m
ALUMINIUM_TCR = 3.9e-3         # per K, for the metal at another temperature


def impedance_air(width, height, thickness):
    """Hammerstad and Jensen's air-filled microstrip impedance, with their thickness correction."""
    u = width / height
    if thickness > 0:
        t = thickness / height
        u += t / math.pi * math.log(1 + 4 * math.e / (t / math.tanh(math.sqrt(6.517 * u)) ** 2))
    f = 6 + (2 * math.pi - 6) * math.exp(-((30.666 / u) ** 0.7528))
    return ETA0 / (2 * math.pi) * math.log(f / u + math.sqrt(1 + 4 / u ** 2))


def effective_permittivity(width, height, epsilon):
    u = width / height
    a = 1 + math.log((u ** 4 + (u / 52) ** 2) / (u ** 4 + 0.432)) / 49 + math.log(1 + (u / 18.1) ** 3) / 18.7
    b = 0.564 * ((epsilon - 0.9) / (epsilon + 3)) ** 0.053
    return (epsilon + 1) / 2 + (epsilon - 1) / 2 * (1 + 10 / u) ** (-a * b)


def impedance(width, height=HEIGHT, thickness=THICKNESS, epsilon=EPSILON):
    return impedance_air(width, height, thickness) / math.sqrt(effective_permittivity(width, height, epsilon))


def width_for(z0, height=HEIGHT, thickness=THICKNESS, epsilon=EPSILON):
    """Strip width of impedance z0, by bisection on the logarithm of the width."""
    low, high = math.log(1e-3 * height), math.log(1e3 * height)
    if not impedance(math.exp(high), height, thickness, epsilon) < z0 < impedance(math.exp(low), height, thickness, epsilon):
        raise ValueError(f"{z0} ohm lies outside the widths from 0.001 to 1000 times the height")
    for _ in range(200):
        middle = (low + high) / 2
        if impedance(math.exp(middle), height, thickness, epsilon) > z0:
            low = middle
        else:
            high = middle
    return math.exp((low + high) / 2)


def surface_resistance(rho, frequency):
    return math.sqrt(math.pi * frequency * MU0 * rho)


def attenuation(width, frequency, height=HEIGHT, thickness=THICKNESS, epsilon=EPSILON,
                strip_rho=STRIP_RHO, ground_rho=GROUND_RHO):
    """Conductor loss in Np/m by Wheeler's incremental inductance rule: each wall recedes by a small step."""
    z0 = impedance(width, height, thickness, epsilon)
    step = 1e-3 * min(thickness, width) if thickness > 0 else 1e-3 * width
    base = impedance_air(width, height, thickness)
    strip = (impedance_air(width - 2 * step, height + step, max(thickness - 2 * step, 0)) - base) / step
    ground = (impedance_air(width, height + step, thickness) - base) / step
    resistance = (surface_resistance(strip_rho, frequency) * strip
                  + surface_resistance(ground_rho, frequency) * ground)
    return resistance / (2 * z0 * ETA0)


def quality(z0, frequency=140e9, temperature=27, **stack):
    """Q of the line from conductor loss alone, with the metal's resistivity moved to the temperature."""
    scale = 1 + ALUMINIUM_TCR * (temperature - 27)
    height = stack.get("height", HEIGHT)
    thickness = stack.get("thickness", THICKNESS)
    epsilon = stack.get("epsilon", EPSILON)
    width = width_for(z0, height, thickness, epsilon)
    alpha = attenuation(width, frequency, height, thickness, epsilon,
                        stack.get("strip_rho", STRIP_RHO) * scale, stack.get("ground_rho", GROUND_RHO) * scale)
    beta = 2 * math.pi * frequency * math.sqrt(effective_permittivity(width, height, epsilon)) / LIGHT
    return width, beta / (2 * alpha)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("impedances", nargs="+", type=float, help="line impedances in ohm")
    parser.add_argument("--frequency", type=float, default=140e9)
    parser.add_argument("--temp", type=float, default=27)
    args = parser.parse_args(argv)
    print("z0_ohm width_um q")
    for z0 in args.impedances:
        try:
            width, q = quality(z0, args.frequency, args.temp)
        except ValueError as error:
            print(f"line_q: {error}", file=sys.stderr)
            return 1
        print(f"{z0:g} {width * 1e6:.2f} {q:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
