# Two-port algebra

from functools import reduce

import numpy as np
import skrf as rf

DIFFERENTIAL_OHM = 100.0
BALUN_OHM = 50.0


def two_port(freq_hz, s, z0, name):
    # z0 is given for each port and spread over the frequencies here, because
    # scikit-rf reads a list of two as one value a frequency when there are two frequencies
    freq_hz = np.asarray(freq_hz, dtype=float)
    frequency = rf.Frequency.from_f(freq_hz, unit="hz")
    z0 = np.broadcast_to(np.asarray(z0, dtype=complex), (len(freq_hz), 2)).copy()
    return rf.Network(frequency=frequency, s=np.asarray(s, dtype=complex), z0=z0, name=name)


def cascade(*networks):
    # Join port 2 of each network to port 1 of the next
    return reduce(lambda left, right: left**right, networks)


def gain_db(network):
    return 20 * np.log10(np.abs(network.s[:, 1, 0]))


def walk_back(networks, load_ohm):
    # Return the voltage and current at every junction, from the load back to the first port
    # The chain is walked from 1 V across the load, one ABCD matrix at a time.
    voltage = np.ones(len(networks[0].f), dtype=complex)
    current = voltage / load_ohm
    junctions = [(voltage, current)]
    for network in reversed(networks):
        abcd = network.a
        voltage, current = (
            abcd[:, 0, 0] * voltage + abcd[:, 0, 1] * current,
            abcd[:, 1, 0] * voltage + abcd[:, 1, 1] * current,
        )
        junctions.append((voltage, current))
    return junctions[::-1]


def transfers(networks, source_ohm, load_ohm):
    # Return the first port's voltage over the source EMF, and each network's voltage gain in place
    junctions = walk_back(networks, load_ohm)
    voltage, current = junctions[0]
    entry = voltage / (voltage + source_ohm * current)
    stages = [after[0] / before[0] for before, after in zip(junctions, junctions[1:])]
    return entry, stages


def input_impedance(networks, load_ohm):
    voltage, current = walk_back(networks, load_ohm)[0]
    return voltage / current


def parallel_rc(impedance, freq_hz):
    # Return the resistance and capacitance in parallel that give impedance at freq_hz
    # A negative capacitance stands for an inductive load.
    admittance = 1 / impedance
    return 1 / admittance.real, admittance.imag / (2 * np.pi * freq_hz)


def transducer_gain_db(emf_ratio, source_ohm, load_ohm):
    # Return the gain into the load over the available power, from the load voltage over the EMF
    return 20 * np.log10(np.abs(2 * emf_ratio) * np.sqrt(source_ohm / load_ohm))
