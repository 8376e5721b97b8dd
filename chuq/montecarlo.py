# ----------------------------------------------------------------------
# montecarlo.py  element and core spread of the channel model
# ----------------------------------------------------------------------

import argparse
import math
import re
import sys
import time
from pathlib import Path

import numpy as np

from chuq import irr, model, sizer, sparam

DRAWS        = 10000
SEED         = 20261224
IRR_LIMIT    = 22.8
AMP_LIMIT    = 1.0
PHASE_LIMIT  = 5.0
PERCENTILE   = 99.87

# Kit mismatch. cap_cmim (capacitors_mod_mismatch.lib) scales its area
# term by 1 + N(0, 0.01) / sqrt(w l), w and l in um. rppd (r3_cmc in
# resistors_mod_mismatch.lib) draws rsh by smm_rsh / sqrt(w l) percent and
# w and l by smm_w / sqrt(l) and smm_l / sqrt(w) um.
CMIM_SPREAD  = 0.01
RPPD_RSH_PCT = 1.5
RPPD_W_UM    = 0.01
RPPD_L_UM    = 0.01
RPPD_HEADS   = 7.0
TERM_W_UM    = 10.0
TERM_L_UM    = 1.65

# Assumed local spread of each chuq_ind, which has no kit model
INDUCTOR_SPREAD = 0.01

# Plates, wire loads and output runs are estimated loads, not devices,
# and are not drawn
LOAD_PREFIXES = ("Cp", "Cw", "Crun")

FREQ_GRID = np.linspace(model.BAND_START, model.BAND_STOP, model.BAND_POINTS)


# ======================================================================
# Hybrid element spread
# ======================================================================

def termination_spread(w_um=TERM_W_UM, l_um=TERM_L_UM, total=sizer.Z0, heads=RPPD_HEADS):
    """Relative sigma of the rppd termination. The heads do not vary."""
    body = math.sqrt((RPPD_RSH_PCT / 100 / math.sqrt(w_um * l_um)) ** 2
                     + (RPPD_W_UM / math.sqrt(l_um) / w_um) ** 2
                     + (RPPD_L_UM / math.sqrt(w_um) / l_um) ** 2)
    return body * (total - heads) / total


def element_spreads(elements, inductor_spread=INDUCTOR_SPREAD):
    """Relative sigma of each drawn element, by name."""
    spreads = {}
    for kind, name, _a, _b, value in elements:
        if kind == "C" and not name.startswith(LOAD_PREFIXES):
            side = sizer.cmim_side_um(value)
            spreads[name] = CMIM_SPREAD / side
        elif kind == "L":
            spreads[name] = inductor_spread
        elif kind == "R":
            spreads[name] = termination_spread()
    return spreads


def drawn_elements(elements, factors):
    return [(kind, name, a, b, value * factors.get(name, 1.0)) for kind, name, a, b, value in elements]


# ======================================================================
# Core spread from the transistor samples
# ======================================================================

def channel_gains(s):
    """hyb_i to iout and hyb_q to qout of a (points, 4, 4) core matrix."""
    s = np.asarray(s)
    if s.ndim != 3 or s.shape[1:] != (4, 4):
        raise ValueError("the core needs a four-port S matrix")
    return s[:, 2, 0], s[:, 3, 1]


def core_deviations(nominal, samples):
    """Sample deviations (count, 4 x points): I dB, I deg, Q dB, Q deg against nominal."""
    if len(samples) < 3:
        raise ValueError(f"{len(samples)} core samples are too few for a covariance")
    gain_i, gain_q = channel_gains(nominal)
    rows = []
    for s in samples:
        sample_i, sample_q = channel_gains(s)
        ratio_i, ratio_q = sample_i / gain_i, sample_q / gain_q
        rows.append(np.concatenate([sparam.db(ratio_i), np.degrees(np.angle(ratio_i)),
                                    sparam.db(ratio_q), np.degrees(np.angle(ratio_q))]))
    table = np.array(rows)
    return table - table.mean(axis=0)


def drawn_core(nominal, deviations, weights, q_weights=None):
    """Nominal core with one drawn gain and phase pair.

    The draw is deviations.T @ weights / sqrt(count - 1), which has exactly
    the sample covariance of I and Q at every frequency and between them.
    Separate q_weights draw Q apart from I, which drops their covariance.
    """
    count, width = deviations.shape
    points = width // 4
    shift = (deviations.T @ weights / math.sqrt(count - 1)).reshape(4, points)
    if q_weights is not None:
        shift[2:] = (deviations.T @ q_weights / math.sqrt(count - 1)).reshape(4, points)[2:]
    amp_i, phase_i, amp_q, phase_q = shift
    s = np.array(nominal, dtype=complex, copy=True)
    s[:, 2, 0] *= 10 ** (amp_i / 20) * np.exp(1j * np.radians(phase_i))
    s[:, 3, 1] *= 10 ** (amp_q / 20) * np.exp(1j * np.radians(phase_q))
    return s


def common_shift(deviations, index):
    """Sigma of I gain, Q gain and their difference in dB at one point, with their correlation."""
    points = deviations.shape[1] // 4
    amp_i, amp_q = deviations[:, index], deviations[:, 2 * points + index]
    return {
        "sigma_i_db": float(np.std(amp_i, ddof=1)),
        "sigma_q_db": float(np.std(amp_q, ddof=1)),
        "sigma_difference_db": float(np.std(amp_i - amp_q, ddof=1)),
        "correlation": float(np.corrcoef(amp_i, amp_q)[0, 1]),
    }


# ======================================================================
# Cascade and figures
# ======================================================================

def channel_transfer(hybrid, core):
    """S21 and S31 of the hybrid (rfin, hyb_i, hyb_q) into the core.

    b_out = C_xm (1 - H_nn C_mm)^-1 H_ne, with n the hybrid's outputs and
    m the core's inputs.
    """
    h_ne = hybrid[:, 1:3, 0:1]
    h_nn = hybrid[:, 1:3, 1:3]
    c_mm = core[:, 0:2, 0:2]
    c_xm = core[:, 2:4, 0:2]
    inner = np.eye(2)[None] - h_nn @ c_mm
    out = c_xm @ np.linalg.solve(inner, h_ne)
    return out[:, 0, 0], out[:, 1, 0]


def pair_figures(s21, s31):
    amp = sparam.db(s21) - sparam.db(s31)
    phase = sparam.quadrature_angle_deg(s21, s31) - 90.0
    rejection = irr.irr_from_imbalance(amp, phase)
    return {
        "amp_imbalance_db": float(np.max(np.abs(amp))),
        "phase_imbalance_deg": float(np.max(np.abs(phase))),
        "irr_worst_db": float(np.min(rejection)),
        "irr_spot_db": float(rejection[model.spot_index(FREQ_GRID)]),
    }


def statistics(values, percentile=PERCENTILE):
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError("statistics need two or more finite values")
    return {"mean": float(np.mean(values)), "sigma": float(np.std(values, ddof=1)),
            "percentile": float(np.percentile(values, percentile))}


def run_draws(core_nominal, deviations, cap_scale, res_scale, draws=DRAWS, seed=SEED,
              inductor_spread=INDUCTOR_SPREAD, independent=False):
    """Figures of each draw, as arrays by figure name."""
    rng = np.random.default_rng(seed)
    elements = sizer.production_elements(*model.SIZED)
    spreads = element_spreads(elements, inductor_spread)
    names = sorted(spreads)
    sigma = np.array([spreads[name] for name in names])
    count = deviations.shape[0]
    results = {}
    for _ in range(draws):
        factors = dict(zip(names, 1.0 + sigma * rng.standard_normal(len(names))))
        hybrid = sizer.s_parameters(drawn_elements(elements, factors), FREQ_GRID, list(model.HYBRID_PORTS),
                                    q_inductor=sizer.Q_INDUCTOR, cap_scale=cap_scale, res_scale=res_scale)
        weights = rng.standard_normal(count)
        apart = rng.standard_normal(count) if independent else None
        core = drawn_core(core_nominal, deviations, weights, apart)
        for name, value in pair_figures(*channel_transfer(hybrid, core)).items():
            results.setdefault(name, []).append(value)
    return {name: np.array(values) for name, values in results.items()}


# ======================================================================
# Run folders
# ======================================================================

def sample_folders(folder, corner):
    """Sample run folders of one corner, by seed."""
    found = {}
    for path in Path(folder).glob(f"{corner}_sample_*"):
        match = re.fullmatch(rf"{re.escape(corner)}_sample_(\d+)", path.name)
        if match:
            found[int(match[1])] = path
    if not found:
        raise FileNotFoundError(f"{folder}: no {corner}_sample_N folders")
    return dict(sorted(found.items()))


def read_core_touchstone(folder):
    path = Path(folder) / "front" / "core" / "core.s4p"
    network = model.read_touchstone(path, 4, model.BAND_POINTS)
    if not np.allclose(network.f, FREQ_GRID, rtol=1e-9):
        raise ValueError(f"{path}: not the 4 to 8 GHz grid of the model")
    return network.s


def read_printed(path, names):
    """Figures printed as 'name = number' in a log; every name must be there."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such log")
    found = {}
    for match in re.finditer(r"(?m)^(\w+) = (\S+)\s*$", path.read_text()):
        found[match[1]] = match[2]
    values = {}
    for name in names:
        if name not in found:
            raise ValueError(f"{path}: no line '{name} = number'")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise ValueError(f"{path}: {name} = {found[name]} is not a number") from None
        if not math.isfinite(values[name]):
            raise ValueError(f"{path}: {name} is not finite")
    return values


def seed_comparison(core_samples, sparam_logs, cap_scale, res_scale):
    """Model and sparam imbalance at each seed, both from the same draws."""
    hybrid = model.hybrid_s(FREQ_GRID, cap_scale, res_scale)
    rows = []
    for seed, core in core_samples.items():
        if seed not in sparam_logs:
            raise FileNotFoundError(f"no sparam run of seed {seed}")
        figures = pair_figures(*channel_transfer(hybrid, core))
        measured = read_printed(sparam_logs[seed], ("amp_imbalance_db", "phase_imbalance_deg"))
        rows.append((seed, figures["amp_imbalance_db"], measured["amp_imbalance_db"],
                     figures["phase_imbalance_deg"], measured["phase_imbalance_deg"]))
    return rows


# ======================================================================
# Report
# ======================================================================

def report(args, out=sys.stdout):
    nominal_folder = Path(args.nominal)
    cap_scale, res_scale = model.read_scales(nominal_folder / "scales", model.sized_cap())
    core_nominal = read_core_touchstone(nominal_folder)
    samples = {seed: read_core_touchstone(path) for seed, path in sample_folders(args.samples, args.corner).items()}
    sparam_logs = {seed: path / "post.log" for seed, path in sample_folders(args.sparam, args.corner).items()}
    deviations = core_deviations(core_nominal, list(samples.values()))

    print(f"corner {args.corner}, cap scale {cap_scale:.4f}, resistor scale {res_scale:.4f},"
          f" {len(samples)} core samples", file=out)
    shift = common_shift(deviations, model.spot_index(FREQ_GRID))
    print(f"core samples at 6 GHz: I gain sigma {shift['sigma_i_db']:.3f} dB, Q gain sigma"
          f" {shift['sigma_q_db']:.3f} dB, I less Q sigma {shift['sigma_difference_db']:.3f} dB,"
          f" correlation {shift['correlation']:.3f}", file=out)

    rows = seed_comparison(samples, sparam_logs, cap_scale, res_scale)
    print("seed  model_amp_dB  sparam_amp_dB  model_phase_deg  sparam_phase_deg", file=out)
    for seed, model_amp, sparam_amp, model_phase, sparam_phase in rows:
        print(f"{seed:4d}  {model_amp:12.3f}  {sparam_amp:13.3f}  {model_phase:15.3f}  {sparam_phase:16.3f}", file=out)
    amp_gap = max(abs(row[1] - row[2]) for row in rows)
    phase_gap = max(abs(row[3] - row[4]) for row in rows)
    print(f"largest seed difference: {amp_gap:.3f} dB, {phase_gap:.3f} deg", file=out)

    started = time.process_time()
    results = run_draws(core_nominal, deviations, cap_scale, res_scale, args.draws, args.seed,
                        args.inductor_spread, args.independent)
    spent = time.process_time() - started
    pairing = "I and Q drawn apart" if args.independent else "I and Q drawn as pairs"
    print(f"{args.draws} draws, seed {args.seed}, inductor sigma {100 * args.inductor_spread:g} %, {pairing},"
          f" {spent:.1f} CPU seconds", file=out)
    print(f"figure               mean     sigma    worst {100 - PERCENTILE:.2f} % point", file=out)
    for name in ("amp_imbalance_db", "phase_imbalance_deg", "irr_worst_db", "irr_spot_db"):
        found = statistics(results[name], PERCENTILE if not name.startswith("irr") else 100 - PERCENTILE)
        print(f"{name:<20} {found['mean']:7.3f}  {found['sigma']:7.3f}  {found['percentile']:7.3f}", file=out)
    yields = {
        "irr_yield_band": float(np.mean(results["irr_worst_db"] >= IRR_LIMIT)),
        "irr_yield_spot": float(np.mean(results["irr_spot_db"] >= IRR_LIMIT)),
        "amp_yield": float(np.mean(results["amp_imbalance_db"] <= AMP_LIMIT)),
        "phase_yield": float(np.mean(results["phase_imbalance_deg"] <= PHASE_LIMIT)),
    }
    print(f"image rejection of at least {IRR_LIMIT:g} dB: {100 * yields['irr_yield_band']:.2f} % of draws over"
          f" 4 to 8 GHz, {100 * yields['irr_yield_spot']:.2f} % at 6 GHz", file=out)
    print(f"amplitude imbalance within {AMP_LIMIT:g} dB: {100 * yields['amp_yield']:.2f} %, phase imbalance"
          f" within {PHASE_LIMIT:g} deg: {100 * yields['phase_yield']:.2f} %", file=out)
    return results, rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m chuq.montecarlo")
    parser.add_argument("corner")
    parser.add_argument("--nominal", required=True, help="model run folder of the corner with no mismatch")
    parser.add_argument("--samples", required=True, help="folder holding CORNER_sample_N model runs")
    parser.add_argument("--sparam", required=True, help="folder holding CORNER_sample_N sparam runs")
    parser.add_argument("--draws", type=int, default=DRAWS)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--inductor-spread", type=float, default=INDUCTOR_SPREAD,
                        help="relative sigma of each inductor (assumed)")
    parser.add_argument("--independent", action="store_true",
                        help="draw the I and Q core spread apart, for comparison only")
    args = parser.parse_args(argv)
    try:
        if args.draws < 2:
            raise ValueError("at least two draws are needed")
        if not 0 <= args.inductor_spread < 0.5:
            raise ValueError(f"an inductor sigma of {args.inductor_spread:g} is not a spread")
        report(args)
    except (OSError, ValueError) as error:
        print(f"montecarlo failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
