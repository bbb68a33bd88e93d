import math
import sys
from dataclasses import dataclass, fields

import numpy as np

BOLTZMANN = 1.380649e-23


class ModelError(Exception):
    pass


def _check(name, value, minimum=None, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise ModelError(f"{name} must be a number, got {value!r}")
    if not math.isfinite(value):
        raise ModelError(f"{name} is {value}")
    if positive and value <= 0:
        raise ModelError(f"{name} must be positive, got {value:.4g}")
    if minimum is not None and value < minimum:
        raise ModelError(f"{name} must be at least {minimum:g}, got {value:.4g}")
    return float(value)


# SMALL-SIGNAL DEVICE

@dataclass(frozen=True)
class Device:
    """Small-signal MOSFET at its operating point, in S and F."""

    gm: float
    gmbs: float = 0.0
    gds: float = 0.0
    cgs: float = 0.0
    cgd: float = 0.0

    def __post_init__(self):
        for item in fields(self):
            _check(item.name, getattr(self, item.name), minimum=0.0)


@dataclass(frozen=True)
class Shunt:
    """A conductance and a capacitance from a tank node to ground."""

    conductance: float = 0.0
    capacitance: float = 0.0

    def __post_init__(self):
        _check("conductance", self.conductance)
        _check("capacitance", self.capacitance)

    def admittance(self, w):
        return self.conductance + 1j * w * self.capacitance


# NODAL NETWORK

class Network:
    """Linear network in nodal form, Y(w) = G + jwC, with ground written as None.

    In the differential half circuit every node has a mirror at minus its voltage, which
    the cross-coupled stamps use.
    """

    def __init__(self, nodes):
        self.nodes = tuple(nodes)
        if len(set(self.nodes)) != len(self.nodes) or None in self.nodes:
            raise ModelError(f"node names must be unique and not None: {self.nodes}")
        size = len(self.nodes)
        self.conductance = np.zeros((size, size))
        self.capacitance = np.zeros((size, size))

    @classmethod
    def from_matrices(cls, nodes, conductance, capacitance):
        network = cls(nodes)
        size = len(network.nodes)
        for name, matrix in (("conductance", conductance), ("capacitance", capacitance)):
            matrix = np.asarray(matrix, dtype=float)
            if matrix.shape != (size, size):
                raise ModelError(f"{name} matrix is {matrix.shape}, expected {size} x {size} for nodes {nodes}")
            if not np.isfinite(matrix).all():
                raise ModelError(f"{name} matrix holds a non-finite entry")
            getattr(network, name)[:] = matrix
        return network

    def index(self, node):
        if node is None:
            return None
        try:
            return self.nodes.index(node)
        except ValueError:
            raise ModelError(f"unknown node {node!r} (nodes are {', '.join(self.nodes)})") from None

    def _add(self, matrix, row, column, value):
        row, column = self.index(row), self.index(column)
        if row is not None and column is not None:
            matrix[row, column] += value

    def _branch(self, matrix, a, b, value):
        self._add(matrix, a, a, value)
        self._add(matrix, b, b, value)
        self._add(matrix, a, b, -value)
        self._add(matrix, b, a, -value)

    # ELEMENTS

    def resistor(self, a, b, resistance):
        self._branch(self.conductance, a, b, 1 / _check("resistance", resistance, positive=True))

    def conductor(self, a, b, conductance):
        self._branch(self.conductance, a, b, _check("conductance", conductance))

    def capacitor(self, a, b, capacitance):
        self._branch(self.capacitance, a, b, _check("capacitance", capacitance, minimum=0.0))

    def transconductor(self, source_from, source_to, plus, minus, gm):
        """Current gm (v_plus - v_minus) leaves node source_from and enters source_to."""
        gm = _check("transconductance", gm)
        self._add(self.conductance, source_from, plus, gm)
        self._add(self.conductance, source_from, minus, -gm)
        self._add(self.conductance, source_to, plus, -gm)
        self._add(self.conductance, source_to, minus, gm)

    def transistor(self, drain, gate, source, device, bulk=None):
        self.transconductor(drain, source, gate, source, device.gm)
        self.transconductor(drain, source, bulk, source, device.gmbs)
        self.conductor(drain, source, device.gds)
        self.capacitor(gate, source, device.cgs)
        self.capacitor(gate, drain, device.cgd)

    def mirrored_capacitor(self, node, other, capacitance):
        """Capacitor from node to the mirror of other, which sits at -v(other)."""
        capacitance = _check("capacitance", capacitance, minimum=0.0)
        self._add(self.capacitance, node, node, capacitance)
        self._add(self.capacitance, node, other, capacitance)

    # PORT

    def matrix(self, w):
        return self.conductance + 1j * w * self.capacitance

    def admittance(self, w, port=None):
        """Admittance at one node with every other node left free (Schur complement)."""
        port = self.index(port if port is not None else self.nodes[0])
        matrix = self.matrix(w)
        inner = [index for index in range(len(self.nodes)) if index != port]
        if not inner:
            return complex(matrix[port, port])
        block = matrix[np.ix_(inner, inner)]
        try:
            solved = np.linalg.solve(block, matrix[inner, port])
        except np.linalg.LinAlgError:
            raise ModelError(f"the network is singular at {w / 2 / math.pi / 1e6:.4g} MHz (a floating node?)") from None
        return complex(matrix[port, port] - matrix[port, inner] @ solved)


# BLOCKS

def grounded_gyrator(m1, m2, source, c_a, c_gp, c_b, rf, r1, r2):
    """One side of the resonator: PMOS source and common-gate M2 on A, M1 from GP to B."""
    network = Network(("A", "GP", "B", "S2", "S1"))
    network.transistor("A", None, None, source)
    network.transistor("A", None, "S2", m2)
    network.resistor("S2", "B", r2)
    network.resistor("A", "GP", rf)
    network.transistor("B", "GP", "S1", m1)
    network.resistor("S1", None, r1)
    network.capacitor("A", None, c_a)
    network.capacitor("GP", None, c_gp)
    network.capacitor("B", None, c_b)
    return network


def cross_coupled_pair(pair, source, c_couple, r_bias, c_gate=0.0):
    """One side of neggm: the tail is a virtual ground and each gate hangs on the opposite tank node."""
    network = Network(("A", "G"))
    network.transistor("A", "G", None, pair)
    network.transistor("A", None, None, source)
    network.mirrored_capacitor("G", "A", c_couple)
    network.mirrored_capacitor("A", "G", c_couple)
    network.resistor("G", None, r_bias)
    network.capacitor("G", None, c_gate)
    return network


# TANK

class Tank:
    """One side of the tank: the resonator's port, the pair and the load (buffer and wire)."""

    def __init__(self, resonator, pair, load, node_capacitance=0.0):
        self.resonator = resonator
        self.pair = pair
        self.load = load
        self.node_capacitance = _check("node capacitance", node_capacitance, minimum=0.0)

    def admittance(self, w):
        return self.resonator.admittance(w) + self.pair.admittance(w) + self.load.admittance(w)

    def susceptance_slope(self, w):
        step = w * 1e-5
        return (self.admittance(w + step).imag - self.admittance(w - step).imag) / (2 * step)

    def capacitance(self, w):
        """Effective capacitance, half the susceptance slope (equal to C for a plain LC)."""
        return self.susceptance_slope(w) / 2

    def resonance(self, low, high, points=400):
        """Lowest w in [low, high] where Im Y rises through zero."""
        _check("low end of the search", low, positive=True)
        _check("high end of the search", high, positive=True)
        if high <= low:
            raise ModelError("the search range is empty")
        grid = np.geomspace(low, high, points)
        susceptance = np.array([self.admittance(w).imag for w in grid])
        rising = np.flatnonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))
        if not len(rising):
            raise ModelError(
                f"Im Y never rises through zero between {low / 2e6 / math.pi:.4g} and "
                f"{high / 2e6 / math.pi:.4g} MHz, so the tank has no resonance there"
            )
        below, above = grid[rising[0]], grid[rising[0] + 1]
        for _ in range(60):
            middle = math.sqrt(below * above)
            if self.admittance(middle).imag < 0:
                below = middle
            else:
                above = middle
        return math.sqrt(below * above)

    # LOSS AND GAIN

    def loss(self, w):
        return (self.resonator.admittance(w) + self.load.admittance(w)).real

    def negative_conductance(self, w):
        return -self.pair.admittance(w).real

    def quality(self, w):
        """Q of the tank without the pair, w C_eff / G_loss."""
        loss = self.loss(w)
        if loss <= 0:
            raise ModelError(f"the tank has no loss ({loss:.3g} S) at {w / 2e6 / math.pi:.4g} MHz, so Q is unbounded")
        return w * self.capacitance(w) / loss

    def growth_rate(self, w):
        """Start-up growth rate sigma = (Gneg - Gloss) / 2C, per second."""
        return (self.negative_conductance(w) - self.loss(w)) / (2 * self.capacitance(w))

    # ACTIVE INDUCTOR

    def inductor(self, w):
        """L = Im(Zin)/w and Q of the gyrator with the tank node's own capacitance taken off."""
        impedance = 1 / (self.resonator.admittance(w) - 1j * w * self.node_capacitance)
        if impedance.imag <= 0:
            raise ModelError(f"the gyrator is not inductive at {w / 2e6 / math.pi:.4g} MHz")
        return impedance.imag / w, impedance.imag / impedance.real


# LARGE SIGNAL

class LargeSignalGyrator:
    """First-harmonic balance of the gyrator on nodes A, GP and B.

    The static currents come from DC sweeps and the capacitances are those of the operating
    point. The tank node is driven with va = a0 + a cos(wt), and the DC levels of A and B and
    the fundamentals at GP and B are solved so that the DC and fundamental currents balance.
    GP sits at the DC level of A because RF carries no DC current.
      current_a(va, vb): static current from A into the PMOS source and M2
      current_b(va, vgp, vb): static current from B into M1, less the current M2 brings in
    """

    def __init__(self, current_a, current_b, capacitance, rf, bias, port_current=0.0, samples=64):
        self.current_a = current_a
        self.current_b = current_b
        self.capacitance = np.asarray(capacitance, dtype=float)
        if self.capacitance.shape != (3, 3):
            raise ModelError(f"capacitance must be 3 x 3 on A, GP and B, got {self.capacitance.shape}")
        self.rf = _check("RF", rf, positive=True)
        if len(bias) != 2:
            raise ModelError("bias must hold the DC levels of A and B")
        self.bias = tuple(_check("bias", value) for value in bias)
        self.port_current = _check("port current", port_current)
        angle = 2 * math.pi * np.arange(samples) / samples
        self.cosine = np.cos(angle)
        self.rotation = np.exp(1j * angle)
        self.guess = None

    def _waveforms(self, amplitude, state):
        a0, b0, g_real, g_imag, b_real, b_imag = state
        gate = g_real + 1j * g_imag
        inner = b_real + 1j * b_imag
        va = a0 + amplitude * self.cosine
        vgp = a0 + (gate * self.rotation).real
        vb = b0 + (inner * self.rotation).real
        return va, vgp, vb, gate, inner

    def _fundamental(self, samples):
        return 2 * np.mean(samples * np.conj(self.rotation))

    def _balance(self, amplitude, w, state):
        va, vgp, vb, gate, inner = self._waveforms(amplitude, state)
        static_a = self.current_a(va, vb)
        static_b = self.current_b(va, vgp, vb)
        phasors = np.array([amplitude, gate, inner])
        charge = 1j * w * (self.capacitance @ phasors)
        node_gp = (gate - amplitude) / self.rf + charge[1]
        node_b = self._fundamental(static_b) + charge[2]
        port = self._fundamental(static_a) + (amplitude - gate) / self.rf + charge[0]
        residual = np.array([
            np.mean(static_a) - self.port_current,
            np.mean(static_b),
            node_gp.real,
            node_gp.imag,
            node_b.real,
            node_b.imag,
        ])
        return residual, port

    def solve(self, amplitude, w):
        """DC levels, fundamentals and the port admittance at one amplitude and frequency."""
        amplitude = _check("amplitude", amplitude, positive=True)
        state = np.array(self.guess if self.guess is not None else [*self.bias, amplitude, 0.0, 0.0, 0.0])
        scale = max(amplitude, 1e-3)
        for _ in range(40):
            residual, port = self._balance(amplitude, w, state)
            jacobian = np.empty((6, 6))
            for column in range(6):
                step = np.zeros(6)
                step[column] = 1e-6 * scale
                jacobian[:, column] = (self._balance(amplitude, w, state + step)[0] - residual) / step[column]
            try:
                change = np.linalg.solve(jacobian, -residual)
            except np.linalg.LinAlgError:
                break
            state = state + change
            if np.max(np.abs(change)) < 1e-9 * scale + 1e-12:
                residual, port = self._balance(amplitude, w, state)
                self.guess = state
                return state, port / amplitude
        raise ModelError(
            f"the harmonic balance did not converge at {amplitude * 1e3:.0f} mV and {w / 2e6 / math.pi:.4g} MHz"
        )

    def at(self, amplitude):
        return _Amplitude(self, amplitude)


class _Amplitude:
    def __init__(self, gyrator, amplitude):
        self.gyrator = gyrator
        self.amplitude = amplitude

    def admittance(self, w):
        return complex(self.gyrator.solve(self.amplitude, w)[1])


# PHASE NOISE

def leeson(noise_current, amplitude, resistance, quality, frequency, offset):
    """Leeson's phase noise in dBc/Hz in the 1/f^2 region, with a measured noise current.

    noise_current is the equivalent noise current across the differential tank (A/rtHz),
    amplitude the differential peak voltage and resistance the differential parallel loss.
    With noise_current^2 = 4kT F/R this is Leeson's 2FkT/P (f0 / 2Q df)^2.
    """
    for name, value in (("noise current", noise_current), ("amplitude", amplitude), ("resistance", resistance),
                        ("quality", quality), ("frequency", frequency), ("offset", offset)):
        _check(name, value, positive=True)
    noise_voltage = noise_current * resistance * frequency / (2 * quality * offset)
    return 10 * math.log10(noise_voltage ** 2 / amplitude ** 2)


def main():
    # the bench imports this module, so it is loaded here and not at the top
    from iglint.modelbench import main as bench

    return bench()


if __name__ == "__main__":
    sys.exit(main())
