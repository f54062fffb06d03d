"""Detector bench: one-point trim at 27 C and 2.5 V, then a drive sweep at the corner.

Both runs share one ngspice session, so the process corner and the mismatch
sample are the same. DET and REP are read through ATEST, as a tester would.
At 27 C and 2.5 V the trim run would repeat the start of the sweep step for
step, so the bench then trims on the sweep's own steps.
"""

import os
import pathlib
import subprocess
import sys

import numpy as np

from measure import deck, detector_law, raw, rf

FREQUENCY = 2.44e9
DRIVES_DBM = list(range(-17, -3))

# Read REP, then DET, from the operating point
# Each run starts from the operating point with the bias on, so REP is read at
# once and the drive follows. The first step is longer, because ATEST must slew
# from REP to DET as the detector first charges.
REP_READ = (20e-9, 40e-9)
SELECT_CHANGE = 40e-9
SETTLE = 50e-9
FIRST_STEP = 0.2e-6
STEP = 0.12e-6
TRIM_DBM = 4.0
RANGE_DBM = (0.0, 8.0)
TOP_DBM = 8.5

# Trim conditions
TRIM = {"vdd": 2.5, "vddd": 1.8, "temp": 27.0}


def schedule():
    """Return (start, end) of every drive step."""
    edges = [SETTLE, SETTLE + FIRST_STEP]
    for _ in DRIVES_DBM[1:]:
        edges.append(edges[-1] + STEP)
    return list(zip(edges[:-1], edges[1:]))


def drive_source():
    """Return a B-source line whose EMF steps through DRIVES_DBM."""
    terms = []
    for (start, end), dbm in zip(schedule(), DRIVES_DBM):
        amplitude = np.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))
        terms.append(f"+ + {amplitude:.6f} * (time >= {start:.6e}) * (time < {end:.6e})")
    lines = ["bemf emf 0 v = sin(2 * pi * %g * (time - %.6e)) * (0" % (FREQUENCY, SETTLE)]
    lines += terms
    lines.append("+ )")
    return "\n".join(lines)


def trim_steps():
    """Return how many drive steps the trim run takes, up to -10 dBm of drive."""
    return next(index for index, dbm in enumerate(DRIVES_DBM) if dbm >= -10) + 1


def trims_on_sweep(corner):
    """Return whether the corner's sweep runs at the trim conditions."""
    return all(abs(corner[key] - value) < 1e-9 for key, value in TRIM.items())


def write_deck(folder, root, header, netlist, corner):
    """Write the deck of the trim run and the sweep into the run folder."""
    steps = schedule()
    stop = steps[-1][1]
    trim_stop = steps[trim_steps() - 1][1]
    step_max = 1 / (20 * FREQUENCY)
    trim = f"""* Trim at 27 C and 2.5 V
option temp={TRIM['temp']:g}
tran 10p {trim_stop:.6e} 0 {step_max:.6e}
write trim.raw
"""
    if trims_on_sweep(corner):
        trim = "* Trim on the sweep, which runs at 27 C and 2.5 V\n"
    text = f"""wold-tx detector trim and sweep
.include {header}
.include {netlist}
.include {root}/spice/coil.spice
.include {root}/spice/match_in.spice
.include {root}/spice/match_out.spice
.include {root}/spice/wold_tx.spice
.include {root}/benches/package.spice

.param vdd_run={TRIM['vdd']:g} vddd_run={TRIM['vddd']:g}

* Supplies
vpa   board_pa 0 {{vdd_run}}
xpackage board_pa VDD_PA VSS VSS_PA package
vdda  VDDA   0 {{vdd_run + vdda_offset}}
vdddd VDDD   0 {{vddd_run}}
vref  ref_supply 0 {{vdd_run + vdda_offset}}
bref  ref_supply IREF i = 20u * iref_scale * min(1, max(0, (v(ref_supply) - v(IREF)) / 0.05))

* Logic pins through 100 ohm, bias on by PD
rpd   0 PD 100
rtest 0 TEST_EN 100
rbias 0 TEST_BIAS 100
vthh  VTH_HI 0 0.9
vthl  VTH_LO 0 0.3

* Select REP, then DET, through kit buffers as the sequencer does
vrep  rep_select 0 pwl(0 {{vddd_run}} {SELECT_CHANGE:.6e} {{vddd_run}} {SELECT_CHANGE + 1e-9:.6e} 0)
vdet  det_select 0 pwl(0 0 {SELECT_CHANGE + 1e-9:.6e} 0 {SELECT_CHANGE + 2e-9:.6e} {{vddd_run}})
xrep  rep_select 0 0 VDDD VDDD SEL_REP sky130_fd_sc_hd__buf_2
xdet  det_select 0 0 VDDD VDDD SEL_DET sky130_fd_sc_hd__buf_2
xvg1  0 0 0 VDDD VDDD SEL_VG1 sky130_fd_sc_hd__buf_2
xvg2  0 0 0 VDDD VDDD SEL_VG2 sky130_fd_sc_hd__buf_2

* Comparator outputs into logic inputs
xhigh CMP_HI 0 0 VDDD VDDD high_load sky130_fd_sc_hd__buf_2
xlow  CMP_LO 0 0 VDDD VDDD low_load sky130_fd_sc_hd__buf_2

* Drive from 50 ohm
{drive_source()}
rsource emf RFIN 50

* Loads
rload RFOUT 0 50
ratest ATEST 0 1meg
catest ATEST 0 10p

xdut RFIN RFOUT VDD_PA VDDA VDDD VSS VSS_PA IREF PD 0 VTH_HI VTH_LO ATEST
+ TEST_BIAS SEL_DET SEL_REP SEL_VG1 SEL_VG2 CMP_HI CMP_LO wold_tx_analog

.options num_threads=1 method=gear maxord=2
.control
set filetype=binary
save atest rfout emf xdut.det xdut.rep

{trim}
* Sweep at the corner
alterparam vdd_run={corner['vdd']}
alterparam vddd_run={corner['vddd']}
option temp={corner['temp']}
reset
tran 10p {stop:.6e} 0 {step_max:.6e}
write sweep.raw
.endc
.end
"""
    path = folder / "detector.sp"
    path.write_text(text)
    return path


def readings(vectors, last_step):
    """Return REP, and per step the true output in dBm and DET - REP from ATEST."""
    time = np.real(raw.vector(vectors, "time"))
    atest = np.real(raw.vector(vectors, "atest"))
    output = np.real(raw.vector(vectors, "rfout"))
    rep = rf.mean_value(time, atest, *REP_READ)
    true_dbm, difference = [], []
    for start, end in schedule()[:last_step]:
        if end > time[-1] + 1e-12:
            raise RuntimeError(f"the run ends at {time[-1]:.4g} s, before its step ending at {end:.4g} s")
        amplitude = abs(rf.phasor(time, output, FREQUENCY, end - 20 / FREQUENCY, 20))
        true_dbm.append(detector_law.dbm_of_amplitude(amplitude))
        difference.append(rf.mean_value(time, atest, end - 10e-9, end) - rep)
    return rep, np.array(true_dbm), np.array(difference)


def main():
    folder = deck.run_folder()
    root = pathlib.Path.cwd()
    corner = {
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "vddd": float(os.environ["SIGNOFF_VDDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
    }
    path = write_deck(folder, root, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], corner)
    print(f"detector: simulating {path.name} at {os.environ.get('SIGNOFF_CORNER', '?')}", flush=True)
    log = folder / "detector.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed, see {log}")

    # Trim at the step nearest the trim power
    trim_vectors = raw.read_raw(folder / ("sweep.raw" if trims_on_sweep(corner) else "trim.raw"))
    _, trim_dbm, trim_difference = readings(trim_vectors, trim_steps())
    index = int(np.argmin(np.abs(trim_dbm - TRIM_DBM)))
    coupling = detector_law.trim(trim_difference[index], detector_law.amplitude_of_dbm(trim_dbm[index]))
    print(f"trim: {trim_dbm[index]:.2f} dBm read as {1e3 * trim_difference[index]:.1f} mV, coupling {coupling:.4f}")

    # Judge the sweep over the output range
    rep, true_dbm, difference = readings(raw.read_raw(folder / "sweep.raw"), len(DRIVES_DBM))
    errors = []
    for actual, reading in zip(true_dbm, difference):
        estimate = detector_law.reading_dbm(reading, coupling) if reading > 0 else float("-inf")
        inside = RANGE_DBM[0] - 0.5 <= actual <= RANGE_DBM[1] + 0.5
        print(f"step: output {actual:6.2f} dBm, DET-REP {1e3 * reading:7.1f} mV, read {estimate:6.2f} dBm{'' if inside else ', outside the range'}")
        if inside:
            errors.append(abs(estimate - actual))
    if true_dbm.max() < TOP_DBM:
        raise RuntimeError(f"the drive reached only {true_dbm.max():.2f} dBm of output, short of {TOP_DBM} dBm")
    judged = [actual for actual in true_dbm if RANGE_DBM[0] - 0.5 <= actual <= RANGE_DBM[1] + 0.5]
    if not judged or min(judged) > RANGE_DBM[0] + 0.5 or max(judged) < RANGE_DBM[1] - 0.5:
        raise RuntimeError(f"the judged steps do not reach both {RANGE_DBM[0]:g} and {RANGE_DBM[1]:g} dBm")
    print(f"rep_v = {rep:.4f}")
    print(f"det_max_v = {rep + float(np.max(difference)):.4f}")
    print(f"coupling = {coupling:.4f}")
    print(f"judged_low_dbm = {min(judged):.4f}")
    print(f"judged_high_dbm = {max(judged):.4f}")
    print(f"error_db = {max(errors):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
