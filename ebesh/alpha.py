import argparse
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "ebesh.limits.toml"

SETTLING_BITS = 13
SOURCE_OHM = 1e3
CS_NOMINAL = 1.5e-12
TONE_HZ = 968.75e3
TARGET_DBC = -75.0
LIMIT_DBC = -66.0

# track time from the phase table, least at the slow cold corner
TRACK_S = {"ss_cold": 235e-9}
TRACK_DEFAULT_S = 245e-9


@dataclass
class Settling:
    tau: float
    final: float
    initial: float
    rms_error: float

    def alpha(self, t_track):
        return alpha(t_track, self.tau)


def alpha(t_track, tau):
    if not (tau > 0 and math.isfinite(tau)) or not (t_track > 0 and math.isfinite(t_track)):
        raise ValueError(f"alpha needs a positive track time and tau, got t={t_track!r}, tau={tau!r}")
    return math.exp(-t_track / tau)


def track_gain(alpha_value, theta=math.pi):
    # v(n) = alpha*v(n-1) + (1-alpha)*vin, so H = (1-alpha)/(1 - alpha*exp(-j*theta))
    if not 0 <= alpha_value < 1:
        raise ValueError(f"alpha must lie in [0, 1), got {alpha_value!r}")
    return (1 - alpha_value) / abs(1 - alpha_value * np.exp(-1j * theta))


def _checked(times, values):
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape:
        raise ValueError(f"times and values must be 1-d of equal length, got {times.shape} and {values.shape}")
    if len(times) < 4:
        raise ValueError(f"a settling fit needs at least 4 points, got {len(times)}")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise ValueError("waveform holds NaN or inf")
    if np.any(np.diff(times) <= 0):
        raise ValueError("times must be strictly increasing")
    return times, values


def _projection(elapsed, values, tau):
    basis = np.exp(-elapsed / tau)
    matrix = np.column_stack([np.ones_like(basis), basis])
    coefficients, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    residual = values - matrix @ coefficients
    return float(residual @ residual), coefficients


def fit_settling(times, values, max_rms_fraction=0.05):
    # v(t) = final + (initial - final)*exp(-(t - t0)/tau), linear in final and initial for a given tau
    times, values = _checked(times, values)
    elapsed = times - times[0]
    span = elapsed[-1]
    smallest = float(np.min(np.diff(times)))

    # coarse grid then golden section
    grid = np.geomspace(smallest / 4, span * 100, 241)
    costs = [_projection(elapsed, values, tau)[0] for tau in grid]
    best = int(np.argmin(costs))
    if best == 0:
        raise ValueError("waveform settles within one time step, so tau can't be fitted")
    if best == len(grid) - 1:
        raise ValueError("waveform does not settle within the record, so tau can't be fitted")
    low, high = math.log(grid[best - 1]), math.log(grid[best + 1])
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(100):
        first = high - ratio * (high - low)
        second = low + ratio * (high - low)
        if _projection(elapsed, values, math.exp(first))[0] < _projection(elapsed, values, math.exp(second))[0]:
            high = second
        else:
            low = first
    tau = math.exp((low + high) / 2)
    cost, (final, amplitude) = _projection(elapsed, values, tau)

    step = abs(amplitude)
    if step == 0 or step < 1e-9 * max(1.0, abs(final)):
        raise ValueError("waveform has no settling step")
    rms_error = math.sqrt(cost / len(values))
    if rms_error > max_rms_fraction * step:
        raise ValueError(f"waveform is not an exponential: rms misfit {rms_error:.3g} against a step of {step:.3g}")
    return Settling(tau=tau, final=float(final), initial=float(final + amplitude), rms_error=rms_error)


def mim_area_capacitance(cap="nom", kit=None):
    setting = {"typ": "nom", "typical": "nom", "nom": "nom", "high": "high", "low": "low"}.get(cap)
    if setting is None:
        raise ValueError(f"unknown capacitor corner {cap!r}")
    if kit is None:
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    path = Path(kit) / "continuous" / f"parameters_cap_{setting}.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"can't read the kit's MIM capacitance: {error}") from None
    found = re.findall(r"(?im)^\s*\.param\s+sw_cap_mim_ca\s*=\s*\{([^}]*)\}", text)
    if len(found) != 1:
        raise ValueError(f"{path} defines sw_cap_mim_ca {len(found)} times, expected once")
    number = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
    terms = re.fullmatch(rf"\s*({number})\s*(?:\+\s*corner_factor\s*\*\s*({number}))?\s*", found[0])
    if terms is None:
        raise ValueError(f"can't read sw_cap_mim_ca = {{{found[0]}}} in {path}")
    # the kit's headers set corner_factor = 1
    value = float(terms[1]) + float(terms[2] or 0)
    if not value > 0:
        raise ValueError(f"sw_cap_mim_ca in {path} is not positive: {value}")
    return value


def track_time(corner_name):
    return TRACK_S.get(corner_name, TRACK_DEFAULT_S)


def largest_total_resistance(t_track, cs, bits=SETTLING_BITS):
    # alpha = exp(-t/(R*C)) <= 2^-bits
    return t_track / (cs * bits * math.log(2))


def largest_swing(cs, dbc, frequency=TONE_HZ):
    # R = R0 + R1*v/A on v = A sin(wt) tracks with HD2 = R1*C*w/2, and the full range swings 2*R1
    return 4 * 10 ** (dbc / 20) / (2 * math.pi * frequency * cs)


@dataclass
class Budget:
    corner: str
    t_track: float
    cs: float
    r_total: float
    ron_switches: float
    swing_target: float
    swing_limit: float


def corner_budget(corner, kit=None):
    name = corner.get("name")
    if not name:
        raise ValueError(f"corner without a name: {corner!r}")
    scale = mim_area_capacitance(corner.get("cap", "nom"), kit) / mim_area_capacitance("nom", kit)
    cs = CS_NOMINAL * scale
    t_track = track_time(name)
    r_total = largest_total_resistance(t_track, cs)
    ron = r_total - SOURCE_OHM
    if ron <= 0:
        raise ValueError(f"corner {name}: the source alone uses the settling budget")
    return Budget(name, t_track, cs, r_total, ron, largest_swing(cs, TARGET_DBC), largest_swing(cs, LIMIT_DBC))


def budgets(limits=LIMITS, kit=None):
    try:
        with open(limits, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"can't read limits {limits}: {error}") from None
    corners = table.get("corner")
    if not corners:
        raise ValueError(f"{limits} has no [[corner]]")
    return [corner_budget(corner, kit) for corner in corners]


def table(rows):
    lines = [f"{'corner':<10}{'t_track ns':>12}{'Cs pF':>9}{'R_total max kohm':>18}{'Ron1+Ron2 max kohm':>20}"
             f"{'swing -75 dBc ohm':>19}{'swing -66 dBc ohm':>19}"]
    for row in rows:
        lines.append(f"{row.corner:<10}{row.t_track * 1e9:>12.0f}{row.cs * 1e12:>9.4f}{row.r_total / 1e3:>18.2f}"
                     f"{row.ron_switches / 1e3:>20.2f}{row.swing_target:>19.1f}{row.swing_limit:>19.1f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ebesh.alpha", description="Ron budget per corner from the alpha law")
    parser.add_argument("limits", nargs="?", default=str(LIMITS))
    args = parser.parse_args(argv)
    try:
        print(table(budgets(args.limits)))
    except ValueError as error:
        print(f"ebesh.alpha: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
