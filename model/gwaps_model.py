"""Small-signal model of the GWAPS phase-shifter bit."""

import math
from dataclasses import dataclass

import numpy as np

Z0 = 50.0
F0 = 2.4e9
Q_COIL = 10.0
BOLTZMANN = 1.380649e-23
T_SOURCE = 290.0

INPUT, LAG_DRAIN, LEAD_DRAIN, OUTPUT, SUPPLY, GROUND = range(6)


# two-port sections

def series(z):
    return np.array([[1.0, z], [0.0, 1.0]], dtype=complex)


def shunt(y):
    return np.array([[1.0, 0.0], [y, 1.0]], dtype=complex)


def cascade(*sections):
    result = np.eye(2, dtype=complex)
    for section in sections:
        result = result @ section
    return result


def abcd_to_y(abcd):
    (a, b), (c, d) = abcd
    if b == 0:
        raise ValueError("a two-port with B = 0 has no Y-parameters")
    return np.array([[d, c * b - a * d], [-1.0, a]], dtype=complex) / b


def s21_between(abcd, z0):
    """Transmission of a two-port between equal real terminations z0."""
    (a, b), (c, d) = abcd
    return 2.0 / (a + b / z0 + c * z0 + d)


def coil_resistance(inductance, q=Q_COIL, frequency=F0):
    return 2 * math.pi * frequency * inductance / q


def coil_impedance(omega, inductance, resistance):
    return 1j * omega * inductance + resistance


# blocks

@dataclass
class Supply:
    """The chip's vdd: the decoupling to the chip's ground and the package's lead to the board."""
    decoupling_c: float
    decoupling_r: float
    package_l: float
    package_r: float

    def decoupling_y(self, omega):
        return 1 / (self.decoupling_r + 1 / (1j * omega * self.decoupling_c))

    def package_y(self, omega):
        return 1 / (self.package_r + 1j * omega * self.package_l)


@dataclass
class Amplifier:
    """One switching amplifier seen from its drain; gm is zero when it is off.

    reverse is the current into the shorted input per volt on the drain, which the overlap
    capacitance of the cascode leaves behind.
    """
    gm: float
    divider: complex
    load_g: float
    output_g: float
    drain_c: float
    reverse: complex = 0j

    def drain_y(self, omega):
        return self.load_g + self.output_g + 1j * omega * self.drain_c

    @property
    def transadmittance(self):
        return self.gm * self.divider


@dataclass
class LagNetwork:
    """Low-pass pi: c_a at the drain, the coil, c_b, then the DC block to the junction."""
    c_a: float
    inductance: float
    resistance: float
    c_b: float
    c_block: float

    def abcd(self, omega):
        return cascade(shunt(1j * omega * self.c_a),
                       series(coil_impedance(omega, self.inductance, self.resistance)),
                       shunt(1j * omega * self.c_b),
                       series(1 / (1j * omega * self.c_block)))


@dataclass
class LeadNetwork:
    """High-pass T: c_1 from the drain, the coil and c_m at lead_m, c_2 to the junction."""
    c_1: float
    c_m: float
    inductance: float
    resistance: float
    c_2: float

    def abcd(self, omega):
        coil = coil_impedance(omega, self.inductance, self.resistance)
        return cascade(series(1 / (1j * omega * self.c_1)),
                       shunt(1j * omega * self.c_m + 1 / coil),
                       series(1 / (1j * omega * self.c_2)))


@dataclass
class WidthLaw:
    """gm = gm_ref (n / n_ref)^exponent, with n the input fingers that are on.

    Every finger of the lead amplifier runs at the replica's current density, so gm follows the
    width and the exponent stays close to 1. What is left of it is the drain's IR drop and the
    edge fingers' junctions.
    """
    gm_ref: float
    fingers_ref: float
    exponent: float

    @classmethod
    def fit(cls, fingers, gms):
        fingers = np.asarray(fingers, float)
        gms = np.asarray(gms, float)
        if fingers.size < 2 or np.any(fingers <= 0) or np.any(gms <= 0):
            raise ValueError("a width law needs two or more positive points")
        if np.ptp(fingers) == 0:
            raise ValueError("a width law needs two or more widths")
        reference = float(np.exp(np.mean(np.log(fingers))))
        exponent, offset = np.polyfit(np.log(fingers / reference), np.log(gms), 1)
        return cls(float(np.exp(offset)), reference, float(exponent))

    def __call__(self, fingers):
        return self.gm_ref * (fingers / self.fingers_ref) ** self.exponent


@dataclass
class LeadAmplifier:
    """The lead amplifier against the fingers that are on: gm from the law, the rest interpolated.

    An off slice keeps its input device on the gate and its cascode on the drain, so the gate
    coupling divider, the input admittance and the drain's capacitance move with the code too.
    input_y is the admittance at rf_in with this amplifier on.
    """
    fingers: np.ndarray
    dividers: np.ndarray
    output_g: np.ndarray
    drain_c: np.ndarray
    input_y: np.ndarray
    reverse: np.ndarray
    load_g: float
    law: WidthLaw

    def _at(self, values, fingers):
        order = np.argsort(self.fingers)
        x = np.asarray(self.fingers, float)[order]
        values = np.asarray(values, complex)[order]
        return complex(np.interp(fingers, x, values.real)
                       + 1j * np.interp(fingers, x, values.imag))

    def amplifier(self, fingers):
        return Amplifier(self.law(fingers), self._at(self.dividers, fingers), self.load_g,
                         self._at(self.output_g, fingers).real,
                         self._at(self.drain_c, fingers).real, self._at(self.reverse, fingers))

    def input_admittance(self, fingers):
        return self._at(self.input_y, fingers)


@dataclass
class Gwaps:
    """Both states at one corner. on_fingers[code] is the lead amplifier's input width in fingers.

    Each state is one nodal solve at the input, the two drains, the junction, vdd and the chip's
    ground. The on amplifier is a current of gm times the gate coupling divider times the input
    voltage, every drain sees R_D to vdd, its output conductance and its capacitance, and each
    network enters as the Y-parameters of its ABCD cascade. The input coil (input_l, input_r) is
    a shunt at the input. Everything on the chip returns to the chip's ground, which ground_l
    joins to the board's, where both ports return. Without a supply, vdd is the chip's ground.
    """
    lag_input_y: complex
    lag_on: Amplifier
    lag_off: Amplifier
    lead_off: Amplifier
    lead: LeadAmplifier
    on_fingers: np.ndarray
    lag_network: LagNetwork
    lead_network: LeadNetwork
    junction_y: complex
    gamma: float
    ground_l: float = 0.0
    input_l: float = 0.0
    input_r: float = 0.0
    supply: Supply | None = None

    def amplifiers(self, state, code):
        if state == "lag":
            return self.lag_on, self.lead_off
        if state == "lead":
            return self.lag_off, self.lead.amplifier(self.on_fingers[code])
        raise ValueError(f"unknown state {state!r}")

    def input_admittance(self, state, code):
        if state == "lag":
            return self.lag_input_y
        return self.lead.input_admittance(self.on_fingers[code])

    def input_coil_y(self, omega):
        if self.input_l == 0:
            return 0j
        return 1 / coil_impedance(omega, self.input_l, self.input_r)

    def chip(self, state, code, omega):
        """Admittance matrix of the chip alone, every node up to vdd against the chip's ground."""
        lag, lead = self.amplifiers(state, code)
        y = np.zeros((5, 5), dtype=complex)
        y[INPUT, INPUT] = self.input_admittance(state, code) + self.input_coil_y(omega)
        y[OUTPUT, OUTPUT] = self.junction_y
        if self.supply is not None:
            y[SUPPLY, SUPPLY] = self.supply.decoupling_y(omega)
        for node, amplifier, network in ((LAG_DRAIN, lag, self.lag_network),
                                         (LEAD_DRAIN, lead, self.lead_network)):
            load = [node, SUPPLY]
            y[np.ix_(load, load)] += amplifier.load_g * np.array([[1, -1], [-1, 1]])
            y[node, node] += amplifier.drain_y(omega) - amplifier.load_g
            y[node, INPUT] += amplifier.transadmittance
            y[INPUT, node] += amplifier.reverse
            pair = [node, OUTPUT]
            y[np.ix_(pair, pair)] += abcd_to_y(network.abcd(omega))
        return y

    def reduction(self):
        """Columns map the nodes solved for onto every node; board-tied rows are zero.

        Without ground inductance the chip's ground is the board, and without a supply vdd
        follows the chip's ground.
        """
        free = [INPUT, LAG_DRAIN, LEAD_DRAIN, OUTPUT]
        if self.supply is not None:
            free.append(SUPPLY)
        if self.ground_l != 0:
            free.append(GROUND)
        t = np.zeros((6, len(free)))
        for column, node in enumerate(free):
            t[node, column] = 1.0
        if self.supply is None:
            t[SUPPLY] = t[GROUND]
        return t

    def nodal(self, state, code, frequency=F0):
        """Every node against the board, both ports loaded there.

        Rows and columns of the chip's matrix sum to zero once its ground is added, so the
        amplifiers' currents return there.
        """
        omega = 2 * math.pi * frequency
        chip = self.chip(state, code, omega)
        y = np.zeros((6, 6), dtype=complex)
        y[:5, :5] = chip
        y[:5, GROUND] = -chip.sum(axis=1)
        y[GROUND, :5] = -chip.sum(axis=0)
        y[GROUND, GROUND] = chip.sum()
        y[INPUT, INPUT] += 1 / Z0
        y[OUTPUT, OUTPUT] += 1 / Z0
        if self.supply is not None:
            y[SUPPLY, SUPPLY] += self.supply.package_y(omega)
        if self.ground_l != 0:
            y[GROUND, GROUND] += 1 / (1j * omega * self.ground_l)
        return y

    def transfer(self, state, code, frequency, node, transpose=False):
        """Every node's voltage per unit current into node.

        With transpose, node's voltage per unit current into each node instead.
        """
        t = self.reduction()
        y = t.T @ self.nodal(state, code, frequency) @ t
        return t @ np.linalg.solve(y.T if transpose else y, t.T @ np.eye(6)[:, node])

    def s21(self, state, code, frequency=F0):
        # The source is a current of V/Z0 into the input node, and S21 = 2 v_out / V.
        return 2 * self.transfer(state, code, frequency, INPUT)[OUTPUT] / Z0

    def gain_db(self, state, code, frequency=F0):
        return 20 * math.log10(abs(self.s21(state, code, frequency)))

    def differential_phase_deg(self, code, frequency=F0):
        ratio = self.s21("lead", code, frequency) / self.s21("lag", code, frequency)
        return math.degrees(np.angle(ratio))

    def noise_parts(self, state, code, temperature, frequency=F0):
        """Output noise of each group over that of the source, so F = 1 + their sum.

        The networks are passive, so their noise currents at the two ends have the correlation
        4kT Re(Y) and need no inner nodes. Every noise current of the chip returns to the chip's
        ground or vdd, the package's and the source's to the board's.
        """
        omega = 2 * math.pi * frequency
        lag, lead = self.amplifiers(state, code)
        on, off = (lag, lead) if state == "lag" else (lead, lag)
        on_node, off_node = (LAG_DRAIN, LEAD_DRAIN) if state == "lag" else (LEAD_DRAIN, LAG_DRAIN)

        # the output voltage per unit current into each node, against the board
        to_board = self.transfer(state, code, frequency, OUTPUT, transpose=True)
        to_output = to_board - to_board[GROUND]
        four_kt = 4 * BOLTZMANN * temperature

        def between(first, second):
            return abs(to_output[first] - to_output[second]) ** 2

        def network_noise(node, network):
            t = to_output[[node, OUTPUT]]
            return four_kt * float(np.real(t @ abcd_to_y(network.abcd(omega)).real @ t.conj()))

        supply = 0.0
        if self.supply is not None:
            supply = four_kt * (self.supply.decoupling_y(omega).real * between(SUPPLY, GROUND)
                                + self.supply.package_y(omega).real * abs(to_board[SUPPLY]) ** 2)
        parts = {
            "termination": four_kt * self.input_admittance(state, code).real
            * between(INPUT, GROUND),
            "device": four_kt * self.gamma * on.gm * between(on_node, GROUND),
            "load_on": four_kt * on.load_g * between(on_node, SUPPLY),
            "load_off": four_kt * off.load_g * between(off_node, SUPPLY),
            "coils": network_noise(LAG_DRAIN, self.lag_network)
            + network_noise(LEAD_DRAIN, self.lead_network)
            + four_kt * self.input_coil_y(omega).real * between(INPUT, GROUND),
            "junction": four_kt * self.junction_y.real * between(OUTPUT, GROUND),
            "supply": supply,
        }
        source = 4 * BOLTZMANN * T_SOURCE / Z0 * abs(to_board[INPUT]) ** 2
        return {name: value / source for name, value in parts.items()}

    def noise_figure_db(self, state, code, temperature, frequency=F0):
        parts = self.noise_parts(state, code, temperature, frequency)
        return 10 * math.log10(1 + sum(parts.values()))

    def against_code(self, temperature, frequency=F0):
        """Differential phase, both gains and the lead state's noise figure for every code."""
        rows = []
        for code in range(len(self.on_fingers)):
            rows.append((code, self.differential_phase_deg(code, frequency),
                         self.gain_db("lag", code, frequency),
                         self.gain_db("lead", code, frequency),
                         self.noise_figure_db("lead", code, temperature, frequency)))
        return rows
