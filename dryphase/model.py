"""Models of the delay element's signal path.

Two models live here. The first is equation (5) of "Multi-band RF Time Delay Element Based on
Frequency Translation" (section II) with a first-order baseband low-pass. The second is the
switch-level model of the whole path, with every switch a resistor whose conductance follows its
clock phase, solved in periodic steady state.

Phase is a lag throughout: code k should delay the carrier by k x 45 degrees. An input current
e^{j w t} into the RF port gives an output sum_k H_k e^{j (w + k w0) t}, with w0 the carrier.
For a real input Re(x e^{j w0 t}) the output at the carrier is Re((W x + M x*) e^{j w0 t}), so
W = H_0(w0) and M = conj(H_-2(w0)), and at 3 w0 W3 = H_2(w0) and M3 = conj(H_-4(w0)).
"""

import dataclasses
import functools
import math

import numpy as np

from dryphase import measure

CARRIER = measure.CARRIER
CODES = range(8)

# offsets of the finite difference for group delay, in Hz
GROUP_DELAY_STEP = 10e3

# 1 TOhm from each path node to vss, so that a path node with every switch open keeps its row
LEAK_SIEMENS = 1e-12

# differential nodes, RF and output first, then the bank's switched plates where the bank has switches
RF, I, Q, OUT, I_COS, Q_COS, I_SIN, Q_SIN, I_BANK, Q_BANK = range(10)
PAIRS = {"i": I, "q": Q}
PATH_NODES = {("i", "cos"): I_COS, ("q", "cos"): Q_COS, ("i", "sin"): I_SIN, ("q", "sin"): Q_SIN}
BANK_NODES = {"i": I_BANK, "q": Q_BANK}


class ModelError(ValueError):
    pass


def check_code(code):
    if not isinstance(code, (int, np.integer)) or isinstance(code, bool) or code not in CODES:
        raise ModelError(f"phase code {code!r} is not one of 0 to 7")
    return int(code)


def weights(code):
    """Sign-cell weights of the architecture's table, keyed by (baseband pair, path)."""
    code = check_code(code)
    angle = math.radians(45 * code)
    cos_weight = int(np.sign(round(math.cos(angle), 9)))
    sin_weight = int(np.sign(round(math.sin(angle), 9)))
    return {("i", "cos"): cos_weight, ("q", "cos"): -sin_weight, ("i", "sin"): sin_weight, ("q", "sin"): cos_weight}


# Equation (5)

def equation5(code, time_constant, offsets):
    """Transfer of equation (5) at carrier + offsets, for a baseband low-pass of one time constant.

    The weights of the table replace cos(theta) and sin(theta), so the carrier lags by
    atan2(weight sin, weight cos), which is k x 45 degrees, and the envelope sees the low-pass.
    The magnitude is the voltage-mode one of the paper, which the current-mode block does not
    follow, so only phase and delay are taken from this model.
    """
    if not time_constant > 0 or not math.isfinite(time_constant):
        raise ModelError(f"time constant {time_constant!r} must be a positive number of seconds")
    table = weights(code)
    offsets = np.asarray(offsets, dtype=float)
    low_pass = 1 / (1 + 2j * np.pi * offsets * time_constant)
    return (table[("i", "cos")] - 1j * table[("i", "sin")]) * low_pass


def equation5_lag_deg(code):
    """Carrier lag of equation (5) in degrees, in [0, 360)."""
    return float(-np.degrees(np.angle(equation5(code, 1e-9, 0.0))) % 360)


def equation5_group_delay(time_constant, offsets):
    """Group delay of the first-order low-pass at each offset, tau / (1 + (2 pi f tau)^2)."""
    offsets = np.asarray(offsets, dtype=float)
    return time_constant / (1 + (2 * np.pi * offsets * time_constant) ** 2)


# Switch-level model

def positive(name, value):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
        raise ModelError(f"{name} is {value!r}, it must be a positive finite number")


def not_negative(name, value):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value < 0:
        raise ModelError(f"{name} is {value!r}, it must be zero or a positive finite number")


@dataclasses.dataclass(frozen=True)
class SignalPath:
    """The delay element's signal path at one corner, with every switch a resistor.

    The network is balanced, so only differential quantities are kept. A switch pair of
    resistance r between two differential nodes is a conductance 1 / (2 r), a resistor across a
    pair is itself, and a resistor from each side to vss counts twice its value. Capacitances
    across a pair count as they are and node capacitances to vss count half. A path node whose
    sign cell conducts gets even_live_farad or odd_live_farad more, for the live segment's
    switches, which sit on the path's side of a series resistor.

    The bank's switched units sit behind switches. The switch of a group of n units is n times the
    width of one unit's, whose resistance is bank_switch_ohm, so the live groups of bank code k
    form one branch of k x C_unit behind bank_switch_ohm / k, across the pair beside the fixed
    units. At bank_switch_ohm of 0 the whole bank is lumped across the pair.

    Every clock phase is a gate waveform centred at n x T / 4 (LO0, LO90, LO180, LO270), with
    LO0 centred on t = 0. Its window between the 50% points is T / 4 - down_gap for the
    down-conversion phases and up_duty x T for the up-conversion phases. Each edge is a linear
    gate ramp of down_edge or up_edge (0 to 100%). A switch conducts once its gate passes the
    fraction `threshold` of the supply, and its conductance then grows with the gate overdrive,
    g_on x (v - threshold) / (1 - threshold), as in triode. We hold that conductance constant
    in each of edge_steps equal pieces of the conducting part of the ramp, at its value in the
    piece's middle, so the network is linear and time-invariant in every interval. Each interval
    is solved exactly in the modes of its conductance matrix, and the steady state follows from
    the period map.
    """

    source_ohm: float = measure.SOURCE_OHM
    load_ohm: float = measure.LOAD_OHM
    bleed_ohm: float = 5e3
    down_ohm: float = 50.0
    up_ohm: float = 13.0
    sign_even_ohm: float = 7.8
    sign_odd_ohm: float = 66.1
    unit_farad: float = 0.9006e-12
    fixed_units: int = 13
    bank_code: int = 3
    bank_switch_ohm: float = 0.0
    output_farad: float = 0.0
    rf_node_farad: float = 0.0
    baseband_node_farad: float = 0.0
    path_node_farad: float = 0.0
    output_node_farad: float = 0.0
    even_live_farad: float = 0.0
    odd_live_farad: float = 0.0
    down_gap: float = 10e-12
    down_edge: float = 0.0
    up_duty: float = 0.25
    up_edge: float = 0.0
    threshold: float = 0.0
    edge_steps: int = 16
    carrier: float = CARRIER

    def __post_init__(self):
        for name in ("source_ohm", "load_ohm", "down_ohm", "up_ohm", "sign_even_ohm", "sign_odd_ohm", "unit_farad",
                     "carrier"):
            positive(name, getattr(self, name))
        if self.bleed_ohm is not None:
            positive("bleed_ohm", self.bleed_ohm)
        for name in ("output_farad", "rf_node_farad", "baseband_node_farad", "path_node_farad", "output_node_farad",
                     "even_live_farad", "odd_live_farad", "down_gap", "down_edge", "up_edge", "threshold",
                     "bank_switch_ohm"):
            not_negative(name, getattr(self, name))
        for name, value, low, high in (("fixed_units", self.fixed_units, 1, 10**6), ("bank_code", self.bank_code, 0, 7),
                                       ("edge_steps", self.edge_steps, 1, 1000)):
            if not isinstance(value, (int, np.integer)) or isinstance(value, bool) or not low <= value <= high:
                raise ModelError(f"{name} is {value!r}, it must be a whole number from {low} to {high}")

        # timings against the period
        period = 1 / self.carrier
        if self.down_gap >= period / 4:
            raise ModelError(f"down_gap of {self.down_gap * 1e12:g} ps leaves no down-conversion phase in a quarter "
                             f"period of {period / 4 * 1e12:g} ps")
        if not 0 < self.up_duty < 0.5:
            raise ModelError(f"up_duty {self.up_duty!r} must lie between 0 and 0.5, where LO0 and LO180 would overlap")
        if self.threshold >= 1:
            raise ModelError(f"threshold {self.threshold!r} must be below 1, the fraction of the supply at full gate")
        for name, edge, window in (("down_edge", self.down_edge, period / 4 - self.down_gap),
                                   ("up_edge", self.up_edge, self.up_duty * period)):
            if edge >= window:
                raise ModelError(f"{name} of {edge * 1e12:g} ps is not shorter than its phase's window of "
                                 f"{window * 1e12:g} ps")
            if edge >= period - window:
                raise ModelError(f"{name} of {edge * 1e12:g} ps is not shorter than the gap of "
                                 f"{(period - window) * 1e12:g} ps between one pulse and the next")

    @property
    def period(self):
        return 1 / self.carrier

    @property
    def baseband_farad(self):
        """C_d = (N_fixed + bank code) x C_unit across each baseband pair."""
        return (self.fixed_units + self.bank_code) * self.unit_farad

    @property
    def switched_bank(self):
        """True when the live bank units sit behind their switches as nodes of their own."""
        return self.bank_switch_ohm > 0 and self.bank_code > 0

    @property
    def nodes(self):
        return 10 if self.switched_bank else 8

    def replace(self, **changes):
        return dataclasses.replace(self, **changes)

    # clock phases

    def phases(self):
        """(kind, n, centre, window, edge) for the eight clock phases."""
        period = self.period
        result = []
        for n in range(4):
            result.append(("down", n, n * period / 4, period / 4 - self.down_gap, self.down_edge))
            result.append(("up", n, n * period / 4, self.up_duty * period, self.up_edge))
        return result

    def breakpoints(self):
        """Times in [0, T) where a conductance changes, with the ramps cut into edge_steps pieces."""
        period = self.period
        times = [0.0]
        for _, _, centre, window, edge in self.phases():
            for side in (-1, 1):
                edge_middle = centre + side * window / 2
                if edge == 0:
                    times.append(edge_middle)
                    continue
                # conducting part of the ramp, from the threshold to the full gate
                inner = edge_middle - side * edge / 2
                outer = edge_middle + side * edge / 2
                start = outer + (inner - outer) * self.threshold
                times.extend(np.linspace(start, inner, self.edge_steps + 1))
        times = np.unique(np.round(np.mod(times, period) / period, 12)) * period
        return np.append(times, period)

    def level(self, time, centre, window, edge):
        """Conductance of a phase at one time, as a fraction of its on conductance."""
        period = self.period
        distance = abs((time - centre + period / 2) % period - period / 2)
        if edge == 0:
            return 1.0 if distance < window / 2 else 0.0
        gate = min(max((window / 2 + edge / 2 - distance) / edge, 0.0), 1.0)
        return max(gate - self.threshold, 0.0) / (1 - self.threshold)

    # network

    def capacitances(self, code):
        nodes = np.zeros(self.nodes)
        nodes[RF] = self.rf_node_farad / 2
        nodes[I] = nodes[Q] = self.baseband_farad + self.baseband_node_farad / 2
        if self.switched_bank:
            nodes[I] = nodes[Q] = self.fixed_units * self.unit_farad + self.baseband_node_farad / 2
            nodes[I_BANK] = nodes[Q_BANK] = self.bank_code * self.unit_farad
        nodes[OUT] = self.output_farad + self.output_node_farad / 2
        live = self.odd_live_farad if code % 2 else self.even_live_farad
        for key, node in PATH_NODES.items():
            nodes[node] = (self.path_node_farad + (live if weights(code)[key] else 0.0)) / 2
        return nodes

    def stamps(self, code):
        """The fixed conductance matrix of a code and one unit matrix per clock phase."""

        def stamp(matrix, a, b, conductance, sign):
            # a crossed pair reads the far node with its sign flipped
            matrix[a, a] += conductance
            matrix[b, b] += conductance
            matrix[a, b] -= sign * conductance
            matrix[b, a] -= sign * conductance

        # source, load and bleed
        size = self.nodes
        fixed = np.zeros((size, size))
        fixed[RF, RF] += 1 / self.source_ohm
        fixed[OUT, OUT] += 1 / self.load_ohm
        if self.bleed_ohm is not None:
            fixed[OUT, OUT] += 1 / (2 * self.bleed_ohm)

        # a path node that no switch reaches would leave its row empty
        for node in PATH_NODES.values():
            fixed[node, node] += LEAK_SIEMENS

        # bank switches, a resistor across the pair in series with the live units
        if self.switched_bank:
            for pair, node in BANK_NODES.items():
                stamp(fixed, PAIRS[pair], node, self.bank_code / self.bank_switch_ohm, 1)

        # sign cells
        sign_ohm = self.sign_odd_ohm if code % 2 else self.sign_even_ohm
        for (pair, path), weight in weights(code).items():
            if weight:
                stamp(fixed, PAIRS[pair], PATH_NODES[(pair, path)], 1 / (2 * sign_ohm), weight)

        # mixers, LO0 to LO270
        phases = np.zeros((8, size, size))
        for index, (kind, n, _, _, _) in enumerate(self.phases()):
            polarity = 1 if n < 2 else -1
            if kind == "down":
                stamp(phases[index], RF, I if n % 2 == 0 else Q, 1 / (2 * self.down_ohm), polarity)
            else:
                path = "cos" if n % 2 == 0 else "sin"
                for pair in PAIRS:
                    stamp(phases[index], PATH_NODES[(pair, path)], OUT, 1 / (2 * self.up_ohm), polarity)
        return fixed, phases

    @functools.lru_cache(maxsize=64)
    def network(self, code):
        """The switched network of one code over one period."""
        code = check_code(code)
        breakpoints = self.breakpoints()
        starts, lengths = breakpoints[:-1], np.diff(breakpoints)
        levels = np.array([[self.level(start + length / 2, centre, window, edge)
                            for _, _, centre, window, edge in self.phases()]
                           for start, length in zip(starts, lengths)])
        fixed, phases = self.stamps(code)
        matrices = fixed[None] + np.tensordot(levels, phases, axes=1)
        return SwitchedNetwork(self.capacitances(code), starts, lengths, matrices, RF, OUT, self.carrier)

    def harmonics(self, code, offsets, harmonics=(0,)):
        """H_k at carrier + each offset for each k in harmonics, as an array [offset, harmonic]."""
        # checked before the cache, which takes 1.0 for 1
        return self.network(check_code(code)).harmonics(offsets, harmonics)

    def carrier_terms(self, code):
        """W1, M1, F1, W3, M3, F3 at the carrier. F is zero, since no source other than the input drives the model."""
        h = self.harmonics(code, [0.0], harmonics=(0, -2, 2, -4))[0]
        return {"W1": h[0], "M1": np.conj(h[1]), "F1": 0j, "W3": h[2], "M3": np.conj(h[3]), "F3": 0j}

    def wanted(self, code, offsets):
        """W at carrier + each offset."""
        return self.harmonics(code, offsets)[:, 0]

    def group_delay(self, code, offsets):
        """Group delay at each offset, from the phase of W a small step either side."""
        offsets = np.atleast_1d(np.asarray(offsets, dtype=float))
        both = self.wanted(code, np.concatenate([offsets - GROUP_DELAY_STEP / 2, offsets + GROUP_DELAY_STEP / 2]))
        below, above = both[:len(offsets)], both[len(offsets):]
        return -np.angle(above / below) / (2 * np.pi * GROUP_DELAY_STEP)

    def figures(self, code):
        """The figures of one code, read by the same measurement code as the benches."""
        terms = self.carrier_terms(code)
        tones = dict(zip(measure.TONES, self.wanted(code, measure.TONES)))
        envelope, flatness = measure.envelope_delay(tones)
        return {
            **terms,
            "gain_db": measure.transducer_gain_db(terms["W1"]),
            "lag_deg": measure.phase_lags({code: terms["W1"]})[code],
            "image_rejection_db": measure.image_rejection_db(terms["W1"], terms["M1"]),
            "h3_rejection_db": measure.third_harmonic_rejection_db(terms["W1"], terms["W3"], terms["M3"]),
            "envelope_s": envelope,
            "flatness": flatness,
        }


class SwitchedNetwork:
    """A linear network whose conductances are constant within each interval of one period.

    Nodes with capacitance to the reference are the states, and the others are folded into them
    in every interval. A unit current e^{j w t} enters at the source node, and the output is the
    voltage of the output node. Each interval is solved exactly in the modes of C^-1/2 G C^-1/2,
    which is symmetric for a network of resistors and capacitors, and the steady state follows
    from the period map.
    """

    def __init__(self, capacitance, starts, lengths, matrices, source, output, carrier):
        capacitance = np.asarray(capacitance, dtype=float)
        matrices = np.asarray(matrices, dtype=float)
        nodes = len(capacitance)
        if matrices.shape != (len(starts), nodes, nodes):
            raise ModelError(f"{matrices.shape} conductance matrices for {len(starts)} intervals of {nodes} nodes")
        if np.any(capacitance < 0) or not np.any(capacitance > 0):
            raise ModelError("capacitances must be zero or positive, with at least one state")
        if not np.isclose(np.sum(lengths), 1 / carrier, rtol=1e-9) or np.any(np.asarray(lengths) <= 0):
            raise ModelError("the intervals must have positive lengths that fill one period")
        self.starts = np.asarray(starts, dtype=float)
        self.lengths = np.asarray(lengths, dtype=float)
        self.carrier = carrier
        states = np.flatnonzero(capacitance > 0)
        resistive = np.flatnonzero(capacitance == 0)
        scale = 1 / np.sqrt(capacitance[states])

        # resistive nodes folded into the capacitive ones
        injection = np.zeros(nodes)
        injection[source] = 1.0
        effective = matrices[:, states][:, :, states]
        input_current = np.broadcast_to(injection[states], (len(starts), len(states))).copy()
        output_row = np.zeros((len(starts), len(states)))
        self.through = np.zeros(len(starts))
        if len(resistive):
            solve = np.linalg.inv(matrices[:, resistive][:, :, resistive])
            coupling = matrices[:, states][:, :, resistive]
            effective = effective - coupling @ solve @ np.swapaxes(coupling, 1, 2)
            input_current = input_current - np.einsum("nsr,nrk,k->ns", coupling, solve, injection[resistive])
            if output in resistive:
                row = solve[:, list(resistive).index(output), :]
                output_row = -np.einsum("nr,nsr->ns", row, coupling)
                self.through = row @ injection[resistive]
        if output in states:
            output_row[:, list(states).index(output)] = 1.0

        # modes of each interval
        rates, vectors = np.linalg.eigh(scale[None, :, None] * effective * scale[None, None, :])
        self.rates = np.maximum(rates, 0.0)
        self.to_nodes = scale[None, :, None] * vectors
        self.to_modes = np.swapaxes(vectors, 1, 2) / scale[None, None, :]
        self.modal_input = np.einsum("nms,ns->nm", self.to_modes, input_current * scale ** 2)
        self.modal_output = np.einsum("ns,nsm->nm", output_row, self.to_nodes)

    def harmonics(self, offsets, harmonics=(0,)):
        """H_k at carrier + each offset for each k in harmonics, as an array [offset, harmonic]."""
        offsets = np.atleast_1d(np.asarray(offsets, dtype=float))
        if not np.all(np.isfinite(offsets)):
            raise ModelError("an offset is not a finite number")
        harmonics = np.asarray(harmonics, dtype=float)
        starts, lengths, rates = self.starts, self.lengths, self.rates
        omega = 2 * np.pi * (self.carrier + offsets)
        carrier = 2 * np.pi * self.carrier
        size = rates.shape[1]

        def integral(rate, length):
            # (e^{rate length} - 1) / rate, with its limit at rate 0
            product = rate * length
            small = np.abs(product) < 1e-12
            return np.where(small, length, np.expm1(product) / np.where(small, 1.0, rate))

        # each interval's map of node voltages and its forced part, [interval, offset, mode]
        decay = np.exp(-rates * lengths[:, None])
        steps = np.einsum("nim,nm,nmj->nij", self.to_nodes, decay, self.to_modes)
        pole = 1j * omega[None, :, None] + rates[:, None, :]
        entry = np.exp(1j * np.outer(starts, omega))
        forcing = self.modal_input[:, None, :] * entry[:, :, None] / pole
        modal_drive = forcing * (np.exp(1j * np.outer(lengths, omega))[:, :, None] - decay[:, None, :])
        drives = np.einsum("nim,nfm->nfi", self.to_nodes, modal_drive)

        # period map and the steady state x(T) = e^{j w T} x(0)
        homogeneous = np.eye(size)
        forced = np.zeros((len(offsets), size), dtype=complex)
        for step, drive in zip(steps, drives):
            homogeneous = step @ homogeneous
            forced = forced @ step.T + drive
        turn = np.exp(1j * omega / self.carrier)
        systems = turn[:, None, None] * np.eye(size)[None] - homogeneous[None]
        state = np.linalg.solve(systems, forced[:, :, None])[:, :, 0]

        # node voltages at each interval's start
        entries = np.empty((len(starts), len(offsets), size), dtype=complex)
        for index, (step, drive) in enumerate(zip(steps, drives)):
            entries[index] = state
            state = state @ step.T + drive
        modes = np.einsum("nmi,nfi->nfm", self.to_modes, entries)

        # Fourier integrals of the output, [interval, offset, harmonic, mode]
        nu = omega[:, None] + harmonics[None, :] * carrier
        tone = integral(-1j * harmonics * carrier, lengths[:, None])[:, None, :]
        natural = integral(-rates[:, None, None, :] - 1j * nu[None, :, :, None], lengths[:, None, None, None])
        part = np.einsum("nm,nfkm->nfk", self.modal_output,
                         modes[:, :, None, :] * natural + forcing[:, :, None, :] * (tone[..., None] - natural))
        part = part + self.through[:, None, None] * entry[:, :, None] * tone
        shift = np.exp(-1j * starts[:, None, None] * nu[None])
        return (shift * part).sum(axis=0) * self.carrier


def looking_in_resistance(path, code):
    """The time-averaged resistance that one baseband pair sees, for the RC of equation (5).

    On an even code a pair drives one path, half of the period through the source side and half
    through the load. On an odd code it drives both paths all the time, and the other pair's
    path in the same quarter acts as a second load on the output node. The source side is the
    down-conversion switches in series with the source, half of the period less the gap.
    """
    code = check_code(code)
    load = 1 / path.load_ohm + (1 / (2 * path.bleed_ohm) if path.bleed_ohm is not None else 0.0)
    down_share = 2 * (path.period / 4 - path.down_gap) / path.period
    source_side = down_share / (2 * path.down_ohm + path.source_ohm)
    if code % 2 == 0:
        up_share = 2 * path.up_duty
        branch = 1 / (2 * (path.sign_even_ohm + path.up_ohm) + 1 / load)
        return 1 / (up_share * branch + source_side)
    branch = 1 / (2 * (path.sign_odd_ohm + path.up_ohm))
    up_share = 4 * path.up_duty
    return 1 / (up_share * branch * (branch + load) / (2 * branch + load) + source_side)
