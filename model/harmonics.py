# ------------------------------------------------------------------------------
# harmonics.py  harmonic rejection of the eight-path receiver
# ------------------------------------------------------------------------------
# The baseband outputs follow Ershadi, dissertation, section 2.4.2: I and Q
# are weighted sums of the path signals (equations 2.10 and 2.11), so each
# effective LO is the same weighted sum of the path LOs (2.13, 2.14). Here a
# path LO is the IF current that its switch passes for a tone at the harmonic,
# from its conductance over time, the RF node that all switches share and its
# TIA's input impedance. Each weight is the path's TIA transimpedance through
# the summer input that takes it, both complex.

import math
from dataclasses import dataclass

import numpy as np

from . import ModelError

PATHS = 8
TIAS = 4
HARMONICS = (1, 3, 5)
SAMPLES = 8192                # per LO period
W_IDEAL = math.sqrt(2) / 2    # equations 2.10 and 2.11
W_DESIGN = 12 / 17            # the summer's ratio of unit resistors

# Summer inputs in units of the weight-1 input: I = V0 + w V1 - w V3, Q = w V1 + V2 + w V3
IDEAL_WEIGHTS = {"I": np.array([1, W_IDEAL, 0, -W_IDEAL]), "Q": np.array([0, W_IDEAL, 1, W_IDEAL])}
REFERENCE_INPUT = {"I": 0, "Q": 2}


# ------------------------------------------------------------------------------
# Path LOs
# ------------------------------------------------------------------------------

def gate_samples(time, gates, start, period, periods):
    """v_k(t) on a uniform grid of whole LO periods from start."""
    grid = start + np.arange(SAMPLES * periods) * (period / SAMPLES)
    return np.array([np.interp(grid, time, gates[k]) for k in range(PATHS)])


def path_conductance(volts, sweep, conductance):
    """g_k(t) = G_k(v_k(t)).

    The switch is taken as quasi-static: its conductance follows the gate
    voltage through its own DC on-conductance curve."""
    return np.array([np.interp(volts[k], sweep, conductance[k]) for k in range(PATHS)])


def fourier(waves, harmonics=HARMONICS):
    """c_k,n = 1/T integral of g_k(t) exp(-j n w t) dt, over the whole periods given."""
    steps = waves.shape[-1]
    phase = 2j * math.pi * np.arange(steps) / SAMPLES
    return np.array([waves @ np.exp(-n * phase) / steps for n in harmonics]).T


# ------------------------------------------------------------------------------
# Shared RF node
# ------------------------------------------------------------------------------

@dataclass
class Thevenin:
    """Source, port and idle switch bank seen from the RF node, at f_m = m f_LO + f_IF."""
    transfer: np.ndarray      # T_m, node voltage over the source EMF, m = -order .. order
    impedance: np.ndarray     # ohm, Z_m

    @property
    def order(self):
        return (len(self.transfer) - 1) // 2


def thevenin(upper, lower):
    """T and Z for m = -order .. order from node voltages at m f_LO + f_IF and m f_LO - f_IF.

    upper holds m = 0 .. order and lower m = 1 .. order, each as (T, Z) rows.
    A negative m is the conjugate of the point at |m| f_LO - f_IF."""
    upper, lower = np.asarray(upper, complex), np.asarray(lower, complex)
    if upper.ndim != 2 or upper.shape[0] != 2 or lower.shape != (2, upper.shape[1] - 1):
        raise ModelError("the RF node's view needs T and Z at order + 1 upper and order lower points")
    if not np.all(np.isfinite(upper)) or not np.all(np.isfinite(lower)):
        raise ModelError("the RF node's view is not finite")
    if upper.shape[1] < max(HARMONICS) + 1:
        raise ModelError(f"the RF node's view stops below harmonic {max(HARMONICS)}")
    joined = np.concatenate([np.conj(lower[:, ::-1]), upper], axis=1)
    return Thevenin(joined[0], joined[1])


def spectrum(waves, periods):
    """Fourier coefficient p of each wave (whole periods) sits at index p * periods."""
    return np.fft.fft(waves, axis=-1) / waves.shape[-1]


def rf_node_coefficients(waves, periods, port, branch=None, harmonics=HARMONICS):
    """Path coefficients with every switch fed from one RF node behind the port.

    At f_m = m f_LO + f_IF the node obeys V_m = T_m E_m - Z_m sum_k I_k,m,
    where T and Z are the Thevenin transfer and impedance of the source, port
    and idle switch bank. Switch k passes I_k,m = sum_p g_k,m-p (V_p - U_k,p)
    into its TIA input, which sits at U_k,0 = z_k I_k,0 at the IF (z_k is its
    pair's input impedance, branch[k mod 4]) and at ground at the LO harmonics.
    A tone at n f_LO + f_IF with unit EMF leaves I_k,0 at the IF, whose
    conjugate stands in for c_k,n. With T = 1, Z = 0 and z = 0 this is c_k,n."""
    if port is None and branch is None:
        return fourier(waves, harmonics)
    if port is None:
        size = 2 * max(harmonics) + 1
        port = Thevenin(np.ones(size, complex), np.zeros(size, complex))
    order = port.order
    if max(harmonics) > order:
        raise ModelError(f"the port holds harmonics up to {order}, not {max(harmonics)}")
    branch = np.zeros(TIAS) if branch is None else np.asarray(branch, complex)
    if branch.shape != (TIAS,) or not np.all(np.isfinite(branch)):
        raise ModelError("the TIA input impedances are not one finite value a pair")
    steps = waves.shape[-1]
    lines = spectrum(waves, periods)
    index = np.arange(-order, order + 1)
    toeplitz = ((index[:, None] - index[None, :]) * periods) % steps

    # each path from the RF node into its loaded TIA input
    # The load sits at the IF alone, so a rank-one update stands in for
    # (1 + G z)^-1 G and keeps a mismatch sample's evaluation short.
    paths = []
    for k in range(PATHS):
        conductance = lines[k][toeplitz]
        load = branch[k % TIAS]
        paths.append(conductance - load * np.outer(conductance[:, order], conductance[order])
                     / (1 + load * conductance[order, order]))
    total = np.sum(paths, axis=0)

    system = np.eye(len(index)) + port.impedance[:, None] * total
    drive = np.zeros((len(index), len(harmonics)), complex)
    for column, n in enumerate(harmonics):
        drive[order + n, column] = port.transfer[order + n]
    node = np.linalg.solve(system, drive)
    return np.conj(np.array([path[order] @ node for path in paths]))


def settling_error(waves, periods):
    """Largest change of any path coefficient from one period to the next, against the fundamental."""
    each = [fourier(part) for part in np.split(waves, periods, axis=-1)]
    change = max(np.abs(later - earlier).max() for earlier, later in zip(each, each[1:]))
    return change / np.abs(each[-1][:, 0]).max()


# ------------------------------------------------------------------------------
# Path weights
# ------------------------------------------------------------------------------

def summer_weights(transimpedance, output):
    """W such that the summer output is sum_j W_j t_j, from the runs with one pair driven.

    Column m of the transimpedance matrix holds the TIA outputs t_j for unit
    current into pair m, and output[m] the summer output of that run."""
    return np.linalg.solve(transimpedance.T, output)


def path_weights(weights, transimpedance):
    """h_k = s_k sum_j W_j Z_j,(k mod 4), with s_k = +1 for k < 4 and -1 above.

    TIA k takes the difference of branch k and branch k + 4."""
    pair = weights @ transimpedance
    return np.concatenate([pair, -pair])


# ------------------------------------------------------------------------------
# Effective LO and rejection
# ------------------------------------------------------------------------------

def effective_lo(path_weight, coefficients):
    """L_n = sum_k h_k conj(c_k,n), equations 2.13 and 2.14 in Fourier terms.

    A tone just above n f_LO reaches baseband through the conjugate of the
    path coefficient, and then through the path weight at the IF."""
    return path_weight @ np.conj(coefficients)


def rejection_db(lo, harmonic):
    """HR_n = |L_1| / |L_n|, in dB."""
    index = HARMONICS.index(harmonic)
    if abs(lo[0]) == 0:
        raise ModelError("the effective LO has no fundamental")
    if abs(lo[index]) == 0:
        return math.inf
    return 20 * math.log10(abs(lo[0]) / abs(lo[index]))


# ------------------------------------------------------------------------------
# Parts held ideal, to rank the blocks
# ------------------------------------------------------------------------------

def ideal_gates(volts):
    """Every gate given the mean waveform, delayed by k T / 8 (grid of whole periods)."""
    slot = SAMPLES // PATHS
    mean = np.mean([np.roll(volts[k], -k * slot) for k in range(PATHS)], axis=0)
    return np.array([np.roll(mean, k * slot) for k in range(PATHS)])


def ideal_switches(conductance):
    """Every switch given the mean on-conductance curve."""
    return np.tile(np.mean(conductance, axis=0), (PATHS, 1))


def ideal_transimpedance(transimpedance):
    return np.eye(TIAS) * np.mean(np.diag(transimpedance))


def ideal_weights(weights, output):
    return weights[REFERENCE_INPUT[output]] * IDEAL_WEIGHTS[output]


# ------------------------------------------------------------------------------
# Per-path parameters
# ------------------------------------------------------------------------------

def path_delays(coefficients, period):
    """Delay of each path's fundamental from its ideal place k T / 8, less the mean, in s."""
    phase = np.angle(coefficients[:, 0] * np.exp(1j * math.pi / 4 * np.arange(PATHS)))
    phase -= np.angle(np.mean(np.exp(1j * phase)))
    return -np.angle(np.exp(1j * phase)) / (2 * math.pi) * period


def relative_spread(values):
    """Sample standard deviation of |values| over their mean."""
    magnitude = np.abs(values)
    return np.std(magnitude, ddof=1) / np.mean(magnitude)
