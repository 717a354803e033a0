"""Converter thresholds from a slow sweep of the array and second preamplifier and a bisection of the latches."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from murflash import measure

CHANNELS = 31
LSB = 0.03125            # differential, at the array input
VCM = 1.25
SWEEP = (-0.55, 0.55)
SWEEP_TIME = 2e-6          # slow enough that the preamps lag by under 0.02 LSB
SWEEP_STEP = 4e-9          # 2.2 mV a point; half the step moved no threshold by more than 6 uV
LATCH_RANGE = 0.08       # bisection span either side of zero, V, near seven sigma of a latch offset
LATCH_STEPS = 6          # 1.25 mV at the latch, 0.006 LSB at the array
LATCH_CLOCK = 0.2e-9     # the latch clock starts to rise
LATCH_WAIT = 0.5e-9      # and each decision is read this long after its edge
SOURCE_RESISTANCE = 6e3   # preamp2 load, each side
PERIOD = 3.3333e-9
TAILS = 2 * 39 + CHANNELS  # two tails in each array unit, one in each second preamplifier

TAPS = " ".join(f"tp{i}" for i in range(39)) + " " + " ".join(f"tn{i}" for i in range(39))
OUTPUTS = " ".join(f"op{k}" for k in range(1, 32)) + " " + " ".join(f"on{k}" for k in range(1, 32))


class SimulationError(Exception):
    pass


def run_deck(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    bad = measure.simulation_failures(output)
    if done.returncode or bad:
        raise SimulationError(f"ngspice failed on {deck}: {bad[:2] or done.returncode}")
    return output


def preamp_circuit(header, netlist, source):
    """Array and second preamplifiers with their ladder and bias, the difference at the array input given by
    the source card of node vid."""
    lines = [
        f".include {header}", f".include {netlist}",
        # The bias has its own supply, so all the current of vdda flows through the tails.
        "Vdda vdda 0 {vdd}", "Vddb vddb 0 {vdd}", "Vpd pd 0 0",
        "Vrefh vrefh 0 1.5625", "Vrefl vrefl 0 0.9375",
        source,
        f"Ehp vhp 0 vol='{VCM}+v(vid)/2'", f"Ehn vhn 0 vol='{VCM}-v(vid)/2'",
        "Xbias pd nbias reset vddb 0 bias",
        f"Xladder vrefh vrefl {TAPS} ladder",
        f"Xarray vhp vhn {TAPS} {OUTPUTS} nbias vdda 0 array",
    ]
    return lines + [f"Xpre{k} op{k} on{k} p2p{k} p2n{k} nbias vdda 0 preamp2" for k in range(1, CHANNELS + 1)]


def preamp_deck(header, netlist):
    lines = ["thresholds: slow input sweep of the array and second preamplifier"]
    lines += preamp_circuit(header, netlist, f"Vid vid 0 PWL(0 {SWEEP[0]} {SWEEP_TIME:g} {SWEEP[1]})")
    differences = " ".join(f"v(p2p{k})-v(p2n{k})" for k in range(1, CHANNELS + 1))
    commons = " ".join(f"v(p2p{k})+v(p2n{k})" for k in range(1, CHANNELS + 1))
    # A transient sweep: a DC sweep needed gmin stepping at every point with the bias attached.
    lines += [".control", "set num_threads=1", "set wr_singlescale",
              f"tran {SWEEP_STEP:g} {SWEEP_TIME:g}",
              f"wrdata preamp.txt v(vid) {differences} {commons} i(vdda)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def latch_deck(header, netlist, common_mode):
    lines = [
        "thresholds: parallel bisection of the latch offsets",
        f".include {header}", f".include {netlist}",
        "Vdda vdda 0 {vdd}",
        # The latches start from their reset operating point, so the clock can rise at once.
        f"Vclk clksrc 0 PULSE(0 {{vdd}} {LATCH_CLOCK:g} 50p 50p {PERIOD / 2 - 50e-12:g} {PERIOD:g})",
        "Rclk clksrc clk 50",
    ]
    for k in range(1, CHANNELS + 1):
        lines += [f"Vp{k} sp{k} 0 {common_mode[k - 1]:.6f}", f"Vn{k} sn{k} 0 {common_mode[k - 1]:.6f}",
                  f"Rp{k} sp{k} inp{k} {SOURCE_RESISTANCE:g}", f"Rn{k} sn{k} inn{k} {SOURCE_RESISTANCE:g}",
                  f"Xlat{k} inp{k} inn{k} clk 0 q{k} vdda 0 latch"]
    control = [".control", "set num_threads=1", "setplot const",
               f"let low = vector({CHANNELS})*0 - {LATCH_RANGE}",
               f"let high = vector({CHANNELS})*0 + {LATCH_RANGE}",
               f"let common = vector({CHANNELS})"]
    control += [f"let common[{k - 1}] = {common_mode[k - 1]:.6f}" for k in range(1, CHANNELS + 1)]
    control += ["let step = 0", f"while step < {LATCH_STEPS}", "  let middle = (low + high)/2"]
    for k in range(1, CHANNELS + 1):
        control += [f"  alter @vp{k}[dc] = common[{k - 1}] + middle[{k - 1}]/2",
                    f"  alter @vn{k}[dc] = common[{k - 1}] - middle[{k - 1}]/2"]
    control += [f"  tran 20p {LATCH_CLOCK + 50e-12 + LATCH_WAIT:g}"]
    for k in range(1, CHANNELS + 1):
        control += [f"  if v(q{k})[length(v(q{k}))-1] > v(vdda)[0]/2",
                    f"    let high[{k - 1}] = middle[{k - 1}]", "  else", f"    let low[{k - 1}] = middle[{k - 1}]", "  end"]
    control += ["  destroy", "  let step = step + 1", "end",
                "let offset_uv = (low + high)/2*1e6", 'echo "latch_offsets_uv $&offset_uv"', ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def crossing(vid, difference, level=0.0):
    """Input at which one channel's differential output rises through level."""
    shifted = difference - level
    rising = np.flatnonzero((shifted[:-1] <= 0) & (shifted[1:] > 0))
    if rising.size != 1:
        raise SimulationError(f"a channel crosses {level * 1e3:.2f} mV {rising.size} times in the sweep")
    i = rising[0]
    return vid[i] - shifted[i] * (vid[i + 1] - vid[i]) / (shifted[i + 1] - shifted[i])


def tail_current(vid, supply):
    """Mean tail current at mid-scale, from the current into vdda, which flows through the tails alone."""
    if vid.size < 2 or not np.all(np.isfinite(supply)):
        raise SimulationError("no supply current in preamp.txt")
    current = np.interp(0.0, vid, supply) / TAILS
    if not current > 0:
        raise SimulationError(f"the tails draw {current * 1e6:.3g} uA each")
    return current


def thresholds(vid, differences, offsets):
    return np.array([crossing(vid, differences[:, k], offsets[k]) for k in range(CHANNELS)])


def latch_offsets(log):
    lines = [line for line in log.splitlines() if "latch_offsets_uv" in line]
    if len(lines) != 1:
        raise SimulationError(f"the latch log holds {len(lines)} lines of offsets, not one")
    words = lines[0].replace('"', " ").split()[1:]
    try:
        return np.array([float(word) for word in words]) * 1e-6
    except ValueError:
        raise SimulationError(f"unreadable latch offsets: {lines[0][:80]}") from None


def check_offsets(offsets):
    """The latch offsets must be 31 and each must lie inside the bisection span, whose outermost step is
    RANGE (1 - 2^-STEPS) from zero."""
    if offsets.shape != (CHANNELS,):
        raise SimulationError(f"{offsets.size} latch offsets, not {CHANNELS}")
    edge = LATCH_RANGE * (1 - 2.0 ** -LATCH_STEPS)
    if np.any(np.abs(offsets) >= edge * (1 - 1e-6)):
        raise SimulationError("a latch offset lies at the edge of the bisection range")


def search(folder, header, netlist):
    """Sweep and latch bisection of one sample, as a dict of the sweep, the thresholds and their parts."""
    run_deck(folder, "preamp", preamp_deck(header, netlist))
    data = np.loadtxt(folder / "preamp.txt", ndmin=2)
    if data.shape[1] != 2 * CHANNELS + 3:
        raise SimulationError("preamp.txt has the wrong number of columns")
    vid, differences, commons = data[:, 1], data[:, 2:CHANNELS + 2], data[:, CHANNELS + 2:2 * CHANNELS + 2] / 2
    tail = tail_current(vid, -data[:, -1])
    plain = thresholds(vid, differences, np.zeros(CHANNELS))
    common_mode = np.array([np.interp(plain[k], vid, commons[:, k]) for k in range(CHANNELS)])
    gains = np.array([np.interp(plain[k], vid, np.gradient(differences[:, k], vid)) for k in range(CHANNELS)])

    log = run_deck(folder, "latch", latch_deck(header, netlist, common_mode))
    offsets = latch_offsets(log)
    check_offsets(offsets)
    return {"vid": vid, "differences": differences, "common_mode": common_mode, "gains": gains,
            "offsets": offsets, "thresholds": thresholds(vid, differences, offsets), "tail": tail}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    try:
        found = search(folder, header, netlist)
        final, offsets, gains = found["thresholds"], found["offsets"], found["gains"]
        dnl, inl = measure.endpoint_linearity(final)
    except (SimulationError, measure.MeasureError, OSError, ValueError, IndexError) as error:
        print(f"Error: {error}")
        return 1

    ideal = (np.arange(1, CHANNELS + 1) - 16) * LSB
    np.savetxt(folder / "thresholds.txt", np.column_stack([ideal, final, offsets, gains]),
               header="ideal_v threshold_v latch_offset_v preamp_gain")
    print(f"dnl_max_lsb = {np.max(np.abs(dnl)):.6g}")
    print(f"inl_max_lsb = {np.max(np.abs(inl)):.6g}")
    print(f"threshold_sigma_lsb = {np.std((final - ideal) / LSB):.6g}")
    print(f"gain_mid = {gains[15]:.6g}")
    print(f"latch_offset_sigma_mv = {np.std(offsets) * 1e3:.6g}")
    print(f"tail_current_ua = {found['tail'] * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
