"""Rail model fitted to the RF blocks, checked on the matched chain, and calibration on it."""

import math
import os
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from functools import partial
from multiprocessing import get_context
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares, nnls

from abbrect.power import (
    CARRIER_HZ,
    PowerError,
    available_power,
    measure_traces,
    read_traces,
)
from abbrect.pce import code_lines, source_peak
from abbrect.rail_low import nominal_coil_h
from abbrect.spice import Session, settle

ROOT = Path.cwd()
OSDI = ROOT / "build" / "abbrect_rail.osdi"
SEARCH_VVP = ROOT / "build" / "tune_search.vvp"
SIMULATION_TIMEOUT_S = 1800
CALIBRATION_TIMEOUT_S = 300  # a calibration run takes a few seconds

# FIT CONDITIONS
RECTIFIER_AMPLITUDES = (1.3, 1.6, 1.9, 2.2, 2.5)
RECTIFIER_MARGINS = (0.05, 0.2, 0.4)  # held rail under an estimate of the open-circuit rail
BANK_CODES = (0, 16, 31)
BANK_AMPLITUDE = 1.9
BANK_RAIL = 1.5
BANK_LOW = (1.45, 1.0)  # amplitude and rail of the second code-16 run
PORT_AMPLITUDE = 1.9
PORT_RAIL = 1.5
FEEDS_UA = (5, 150)
QUIESCENT_RAIL = 1.4

# CHECK ON THE CHAIN
CHECK_DBM = (-12, -10, -8, -6)  # in this order, on one run a load
CHECK_LOADS = (60e3, 200e3)
CHECK_CODE = 16
# The bank's open plates pump up over the first microsecond, so the first power is held at
# least 2.5 us. Later powers start from a settled bank.
CHECK_FIRST_US = {60e3: 2.5, 200e3: 4.0}
CHECK_NEXT_US = {60e3: 1.5, 200e3: 2.5}
CHECK_CHUNK_US = 0.5
# At the limiter's knee the shunt gate, about 0.8 pF on a 100 nA OTA, takes about 10 us.
CHECK_CHUNKS = 24  # looks after the first one, at each power

# CALIBRATION
CALIBRATION_SEEDS = tuple(range(1, 41))
OFFSET_SIGMA_V = 6e-3
# At -12 dBm into 200 kOhm a coil 5% low leaves the rail at code 16 under the reset's release,
# so the tag never starts there, and that point is calibrated with the coil 3% off.
CALIBRATION_POINTS = {"60k": (-8, 60e3, 0.05), "200k": (-12, 200e3, 0.03)}
CALIBRATION_US = 70
RELEASE_THRESHOLD_V = 0.6
WORKERS = 4


class ModelError(Exception):
    """A fit or a run that gave no usable figure."""


def run_ngspice(folder, name, text, osdi=False, timeout=SIMULATION_TIMEOUT_S):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    if ".control\n" not in text:
        raise ModelError(f"{name}: deck has no control section")
    setup = "set num_threads=1\n" + (f"pre_osdi {OSDI}\n" if osdi else "")
    text = text.replace(".control\n", ".control\n" + setup, 1)
    deck.write_text(text)
    log = folder / f"{name}.log"
    try:
        with open(log, "w") as out:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                    stderr=subprocess.STDOUT, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise ModelError(f"ngspice timed out on {deck}") from error
    if result.returncode != 0:
        raise ModelError(f"ngspice failed on {deck}, see {log}")
    return log.read_text()


def echoed(output, tag, count):
    """Rows of numbers that a deck echoed after a tag."""
    rows = []
    for line in output.splitlines():
        words = line.split()
        if words and words[0] == tag:
            try:
                rows.append([float(word) for word in words[1:]])
            except ValueError as error:
                raise ModelError(f"unparsed line: {line}") from error
    if len(rows) != count or any(len(row) != len(rows[0]) for row in rows):
        raise ModelError(f"expected {count} '{tag}' lines, found {len(rows)}")
    return np.array(rows)


def header_lines():
    return f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"


# PORT HARNESS
# Fundamental admittance and power at the port over the last 20 periods of each run, with the
# rail held by a source. The drive floats, as the coil does, so that the rectifier finds its
# own common mode. Without the rectifier the common mode is held at half the rail, where the
# rectifier puts it.
HARNESS_MEASURE = """    linearize
    let last = length(time) - 2
    let phase = omega * time[0,last]
    let vd = v(rf_p)[0,last] - v(rf_n)[0,last]
    let id = (i(vn)[0,last] - i(vp)[0,last]) / 2
    let vs = mean(vd * sin(phase))
    let vc = mean(vd * cos(phase))
    let is = mean(id * sin(phase))
    let ic = mean(id * cos(phase))
    let real_y = (is * vs + ic * vc) / (vs * vs + vc * vc)
    let cap = (ic * vs - is * vc) / (vs * vs + vc * vc) / omega
    let power = -mean(v(rf_p)[0,last] * i(vp)[0,last] + v(rf_n)[0,last] * i(vn)[0,last])
    let rail_i = mean(i(vrail)[0,last])
    let rail = mean(v(vrail)[0,last])
"""


def harness_deck(title, devices, loops, echo, settle_periods, amplitude=1.7, rail=1.35, periods=20,
                 middle="rmiddle middle 0 1g"):
    period = 1 / CARRIER_HZ
    step = period / 50
    start = settle_periods * period
    stop = (settle_periods + periods) * period
    opening = "".join(f"{'  ' * depth}foreach {name}_value {' '.join(f'{v:g}' for v in values)}\n"
                      f"{'  ' * depth}  alterparam {name} = ${name}_value\n"
                      for depth, (name, values) in enumerate(loops))
    closing = "".join(f"{'  ' * depth}end\n" for depth in reversed(range(len(loops))))
    return f"""{title}
{header_lines()}.param amplitude = {amplitude}
.param rail = {rail}
.param code = 16
vrail vrail 0 {{rail}}
vp rf_p middle sin(0 {{amplitude / 2}} {CARRIER_HZ:g})
vn rf_n middle sin(0 {{-amplitude / 2}} {CARRIER_HZ:g})
{middle}
{devices}
.control
set filetype=binary
let omega = 2 * pi * {CARRIER_HZ:g}
{opening}    reset
    tran {step:.6g} {stop:.6g} {start:.6g} {step:.6g}
{HARNESS_MEASURE}    echo "{echo}"
{closing}.endc
.end
"""


def smooth_max(value, width=1e-2):
    return 0.5 * (value + np.sqrt(value**2 + width**2))


def fit_rectifier(folder):
    deck = harness_deck(
        "rectifier alone at a held rail",
        "xrectifier rf_p rf_n vrail 0 rectifier\n.param margin = 0.4",
        [("amplitude", RECTIFIER_AMPLITUDES), ("margin", RECTIFIER_MARGINS)],
        "rectifier $amplitude_value $&rail $&rail_i $&power $&cap", settle_periods=40,
        rail="{0.675 * amplitude + 0.27 - margin}")
    output = run_ngspice(folder, "fit_rectifier", deck)
    rows = echoed(output, "rectifier", len(RECTIFIER_AMPLITUDES) * len(RECTIFIER_MARGINS))
    amplitude, rail, current, power, cap = rows.T
    if not np.all(current > 0):
        raise ModelError("a rectifier point delivers no current")

    def current_error(x):
        gain, drop, scale, threshold = x
        conductance = scale * smooth_max(amplitude - threshold)
        return (conductance * smooth_max(gain * amplitude - drop - rail) - current) * 1e6

    fit = least_squares(current_error, x0=[0.7, -0.3, 1e-4, 1.0])
    if not fit.success:
        raise ModelError(f"rectifier output fit failed: {fit.message}")
    gain, drop, scale, threshold = fit.x

    # the input takes the DC power, conduction loss and crossover loss
    terms = np.column_stack([amplitude * current, amplitude**4])
    (loss, crossover), _ = nnls(terms, power - rail * current)
    slope, intercept = np.polyfit(amplitude - 1, cap, 1)
    return {
        "rect_gain": gain, "rect_drop": drop, "rect_k": scale, "rect_a0": threshold,
        "rect_loss": loss, "rect_x": crossover, "rect_c": intercept, "rect_c_slope": slope,
    }


def code_sources():
    lines = ["vrst rst_n 0 {rail}"]
    for bit in range(4, -1, -1):
        lines.append(f"vb{bit} b{bit} 0 {{rail * (floor(code / {1 << bit}) - 2 * floor(code / {2 << bit}))}}")
    return "\n".join(lines)


def fit_bank(folder):
    # The open plates pump up over the first microsecond, and their capacitance with them.
    settle = int(round(1e-6 * CARRIER_HZ))
    devices = ("vref_source vref_in 0 0.6\nrref vref_in vref 10k\n" + code_sources() +
               "\nxbank rf_p rf_n vrail 0 vref rst_n b4 b3 b2 b1 b0 tuning_bank")
    deck = harness_deck("tuning bank at a held rail", devices, [("code", BANK_CODES)],
                        "bank $code_value $&real_y $&cap", settle_periods=settle,
                        amplitude=BANK_AMPLITUDE, rail=BANK_RAIL)
    rows = echoed(run_ngspice(folder, "fit_bank", deck), "bank", len(BANK_CODES))
    values = {}
    for code, conductance, cap in rows:
        values[f"bank_c{int(code)}"] = cap
        values[f"bank_g{int(code)}"] = conductance

    # The drivers and the lift run from the rail, so a lower rail leaves more of each open unit.
    amplitude, rail = BANK_LOW
    deck = harness_deck("tuning bank at code 16 on a low rail", devices, [("code", (16,))],
                        "bank $code_value $&real_y $&cap", settle_periods=settle,
                        amplitude=amplitude, rail=rail)
    (_, conductance, cap), = echoed(run_ngspice(folder, "fit_bank_low", deck), "bank", 1)
    values["bank_c_rail"] = (values["bank_c16"] / cap - 1) / (BANK_RAIL - rail)
    values["bank_g_rail"] = (values["bank_g16"] / conductance - 1) / (BANK_RAIL - rail)
    values["bank_rail"] = BANK_RAIL
    return values


def fit_port(folder):
    deck = harness_deck(
        "fixed tank, RF shunt and wiring at a held rail",
        "ibias vrail ibias 100n\nvref_source vref_in 0 0.6\nrref vref_in vref 10k\n"
        "xbias vrail 0 ibias nbias bias\nxtank rf_p rf_n vref 0 tank_capacitor\n"
        "xlimiter vrail 0 vref nbias rf_p rf_n limiter\n"
        "cwire_rf_p rf_p 0 {5e-15*sw_fox_cap}\ncwire_rf_n rf_n 0 {5e-15*sw_fox_cap}",
        [("rail", (PORT_RAIL,))], "port $&real_y $&cap", settle_periods=100,
        amplitude=PORT_AMPLITUDE, rail=PORT_RAIL, middle="vmiddle middle 0 {rail / 2}")
    output = run_ngspice(folder, "fit_port", deck)
    (conductance, cap), = echoed(output, "port", 1)
    return {"port_g": conductance, "port_c": cap}


# no carrier here, so the RF shunt's ports sit on vss
LIMITER_ALONE = """ibias vrail ibias 100n
rbias vrail ibias 100meg
xbias vrail 0 ibias nbias bias
vref_source vref_in 0 0.6
rref vref_in vref 10k
xlimiter vrail 0 vref nbias 0 0 limiter
"""


def fit_limiter(folder):
    feeds = " ".join(f"{feed * 1e-6:g}" for feed in FEEDS_UA)
    deck = f"""limiter, bias and reservoir fed from a current source
{header_lines()}.param feed = 5u
ifeed 0 vrail {{feed}}
xreservoir vrail 0 reservoir
{LIMITER_ALONE}.ic v(vrail)=1.8
.control
foreach feed_value {feeds}
  alterparam feed = $feed_value
  reset
  tran 20n 40u uic
  meas tran rail_v avg v(vrail) from=36u to=40u
  echo "feed $feed_value $&rail_v"
end
.endc
.end
"""
    rows = echoed(run_ngspice(folder, "fit_limiter", deck), "feed", len(FEEDS_UA))
    currents = np.array(FEEDS_UA) * 1e-6
    rails = rows[:, 1]

    held = f"""limiter and bias at a held rail below the knee
{header_lines()}vrail vrail 0 {QUIESCENT_RAIL}
{LIMITER_ALONE}.control
tran 20n 20u
meas tran draw_i avg i(vrail) from=16u to=20u
echo "quiescent $&draw_i"
.endc
.end
"""
    (draw,), = echoed(run_ngspice(folder, "fit_quiescent", held), "quiescent", 1)
    quiescent_g = -draw / QUIESCENT_RAIL
    if not quiescent_g > 0:
        raise ModelError(f"limiter draw at {QUIESCENT_RAIL} V is {-draw * 1e9:.1f} nA")

    # the fed current less the quiescent draw goes into the shunt
    shunt = currents - quiescent_g * rails
    knee_r = (rails[1] - rails[0]) / (shunt[1] - shunt[0])
    knee_v = rails[0] - shunt[0] * knee_r
    return {"knee_v": knee_v, "knee_r": knee_r, "quiescent_g": quiescent_g}


def fit_reservoir(folder):
    deck = f"""reservoir capacitance at 1.5 V
{header_lines()}vrail vrail 0 dc 1.5 ac 1
xreservoir vrail 0 reservoir
.control
ac lin 1 1meg 1meg
let cap = -imag(i(vrail)) / (2 * pi * 1e6)
echo "reservoir $&cap"
.endc
.end
"""
    (cap,), = echoed(run_ngspice(folder, "fit_reservoir", deck), "reservoir", 1)
    return {"reservoir_c": abs(cap)}


def fit(folder):
    params = {"carrier": CARRIER_HZ, "coil_h": nominal_coil_h()}
    for step in (fit_rectifier, fit_bank, fit_port, fit_limiter, fit_reservoir):
        params.update(step(folder))
    return params


# MODEL RUNS


def model_line(params, dbm, detune):
    values = " ".join(f"{name}={value:.6g}" for name, value in sorted(params.items()))
    return f".model rail_model abbrect_rail dbm={dbm:g} detune={detune:g} {values}"


def model_sweep(folder, params, dbm, load, detune, codes=(CHECK_CODE,), name="model"):
    """Settled model rail at each code."""
    code_list = " ".join(str(code) for code in codes)
    deck = f"""rail model at {dbm} dBm into {load:g} Ohm, coil {detune:+g}
{model_line(params, dbm, detune)}
nrail vrail 0 code rail_model
vcode code 0 16
rload vrail 0 {load:g}
.control
foreach code_value {code_list}
  alter vcode $code_value
  op
  let rail_v = v(vrail)
  echo "rail $code_value $&rail_v"
end
.endc
.end
"""
    rows = echoed(run_ngspice(folder, name, deck, osdi=True), "rail", len(codes))
    return {int(code): rail for code, rail in rows}


# TRANSISTOR CHAIN
CHAIN_DECK = """matched chain into {load:g} Ohm, code {code}, from {dbm} dBm up
{header}.param dbm = {dbm}
.param coil_scale = 1
.include {root}/benches/source.inc
ibias vrail ibias 100n
rbias vrail ibias 100meg
vreference reference 0 0.6
rreference reference vref 10k
{code_lines}
rrst vrail rst_n 1k

xrectifier rf_p rf_n vrail 0 rectifier
xbank rf_p rf_n vrail 0 vref rst_n b4 b3 b2 b1 b0 tuning_bank
xtank rf_p rf_n vref 0 tank_capacitor
xlimiter vrail 0 vref nbias rf_p rf_n limiter
xbias vrail 0 ibias nbias bias
xreservoir vrail 0 reservoir
cwire_rf_p rf_p 0 {{5e-15*sw_fox_cap}}
cwire_rf_n rf_n 0 {{5e-15*sw_fox_cap}}
rload vrail 0 {load:g}
.ic v(vrail)={start_v:.4f}

* Started from the operating point at that rail, as the fits are. From a uic start the bank's
* open plates and bus drift for 10 us or more at a low rail.
* The run stops at each power and goes on from there, so tstop only bounds the sweep.
.option klu
.tran 20p {limit_us:g}u 0 50p
.save vrail rf_p rf_n i(vport)
.end
"""
CHAIN_TRACES = ("v(vrail)", "v(rf_p)", "v(rf_n)", "i(vport)")


def chain_sweep(folder, load, start_v):
    """Settled transistor rails of the matched chain at each check power in turn, in one run.

    The run starts at the lowest power from the model's rail there. Each later power starts
    from the settled state of the one before.
    """
    tag = f"chain_{load / 1e3:g}k"
    limit_us = (CHECK_FIRST_US[load] + (len(CHECK_DBM) - 1) * CHECK_NEXT_US[load] +
                len(CHECK_DBM) * CHECK_CHUNKS * CHECK_CHUNK_US)
    deck = folder / f"{tag}.sp"
    deck.write_text(CHAIN_DECK.format(
        dbm=CHECK_DBM[0], load=load, code=CHECK_CODE, header=header_lines(), root=ROOT,
        code_lines=code_lines(CHECK_CODE), start_v=start_v, limit_us=limit_us))
    session = Session(folder / f"{tag}.log")
    session.load(deck)
    rails = {}
    held = {}
    start_s, first_us = 0.0, CHECK_FIRST_US[load]
    try:
        for dbm in CHECK_DBM:
            peak = source_peak(dbm)
            if rails:
                start_s, first_us = session.vector("time")[-1], CHECK_NEXT_US[load]
                session.command(f"alter @vsource[sin] = [ 0 {peak:.6g} {CARRIER_HZ:g} ]")
            judge = partial(measure_traces, port_p="v(rf_p)", port_n="v(rf_n)", branch="i(vport)",
                            rail="v(vrail)", load_ohms=load, available_w=available_power(peak))
            result, traces = settle(session, start_s, first_us * 1e-6, CHECK_CHUNK_US * 1e-6,
                                    CHECK_CHUNKS, CHAIN_TRACES, judge)
            rails[dbm] = result.rail_v
            held[dbm] = (start_s, traces["time"][-1])
    finally:
        session.close()
    return rails, held


def check(folder, params):
    predicted = {}
    for dbm in CHECK_DBM:
        for load in CHECK_LOADS:
            predicted[dbm, load] = model_sweep(folder, params, dbm, load, 0,
                                               name=f"model_{-dbm}dbm_{load / 1e3:g}k")[CHECK_CODE]
    # ngspice keeps one circuit a process, so each load's sweep has a process of its own
    with ProcessPoolExecutor(max_workers=len(CHECK_LOADS), mp_context=get_context("spawn")) as pool:
        futures = {load: pool.submit(chain_sweep, folder, load, predicted[CHECK_DBM[0], load])
                   for load in CHECK_LOADS}
        measured = {}
        held = {}
        for load, future in futures.items():
            rails, times = future.result()
            for dbm in CHECK_DBM:
                measured[dbm, load] = rails[dbm]
                held[dbm, load] = times[dbm]
    return predicted, measured, held


# CALIBRATION
CALIBRATION_DECK = """calibration at {dbm} dBm into {load:g} Ohm, coil {detune:+g}, offset {offset_mv:.3f} mV
{header}{model}
nrail vrail 0 code rail_model
rload vrail 0 {load:g}
bcode code 0 v={{(16 * v(b4) + 8 * v(b3) + 4 * v(b2) + 2 * v(b1) + v(b0)) / 1.5}}

* RESET, HOLD AND COMPARATOR
.include {root}/benches/harness.inc
xbias vrail 0 ibias nbias bias
xpor vrail 0 vref nbias rst_n por
xhold vrail 0 track_a track_b hold_a hold_b sample_hold
voffset hold_b hold_b_offset {offset:.6g}
xcompare vrail 0 hold_b_offset hold_a strobe cmp comparator
.include {root}/benches/rail_buffer.inc

* SEARCH LOGIC
.model search_logic d_cosim simulation="ivlng" sim_args=["{vvp}"]
.include {root}/benches/search.inc
xsearch clk_in rst_n cmp b4 b3 b2 b1 b0 logic_track_a logic_track_b logic_strobe done vrail 0 search
+ logic_high=1.5
xbuffer_track_a logic_track_a track_a vrail 0 rail_buffer
xbuffer_track_b logic_track_b track_b vrail 0 rail_buffer
xbuffer_strobe logic_strobe strobe vrail 0 rail_buffer

.option method=gear
.tran 5n {stop_us}u 0 20n uic
.control
set filetype=binary
save vrail rst_n done code
stop when v(done) > 1.45
run
write {raw} vrail rst_n done code
.endc
.end
"""


def crossing(time, values, level):
    above = np.flatnonzero(values > level)
    return float(time[above[0]]) if len(above) else None


def offsets():
    return [OFFSET_SIGMA_V * np.random.default_rng(seed).standard_normal() for seed in CALIBRATION_SEEDS]


def calibrate_once(folder, params, dbm, load, detune, index, offset):
    name = f"cal_{-dbm}dbm_{load / 1e3:g}k_{'up' if detune > 0 else 'down'}_{index:02d}"
    deck = CALIBRATION_DECK.format(
        dbm=dbm, load=load, detune=detune, offset=offset, offset_mv=offset * 1e3,
        header=header_lines(), model=model_line(params, dbm, detune), root=ROOT,
        vvp=SEARCH_VVP.name, stop_us=CALIBRATION_US, raw=f"{name}.raw")
    # ngspice lowers the case of d_cosim's path, so the logic is linked into the run folder.
    (folder / name).mkdir(parents=True, exist_ok=True)
    link = folder / name / SEARCH_VVP.name
    link.unlink(missing_ok=True)
    link.symlink_to(SEARCH_VVP)
    run_ngspice(folder / name, name, deck, osdi=True, timeout=CALIBRATION_TIMEOUT_S)
    traces = read_traces(folder / name / f"{name}.raw", ["v(rst_n)", "v(done)", "v(code)"])
    time = traces["time"]
    release = crossing(time, traces["v(rst_n)"], RELEASE_THRESHOLD_V)
    held = crossing(time, traces["v(done)"], 0.75)
    if release is None or held is None:
        return None, CALIBRATION_US
    return round(float(traces["v(code)"][-1])), math.ceil((held - release) * 1e6 - 1e-3)


def calibrate(folder, params, point):
    if not SEARCH_VVP.is_file():
        raise ModelError(f"no {SEARCH_VVP}: run make logic")
    dbm, load, detune_size = CALIBRATION_POINTS[point]
    detunes = (-detune_size, detune_size)
    hits = 0
    worst_cycles = 0
    draws = offsets()
    results = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {}
        for detune in detunes:
            rails = model_sweep(folder, params, dbm, load, detune, codes=range(32),
                                name=f"sweep_{point}_{detune:+g}")
            optimum = max(rails, key=rails.get)
            for index, offset in enumerate(draws):
                futures[detune, index] = (optimum, pool.submit(
                    calibrate_once, folder, params, dbm, load, detune, index, offset))
        for (detune, index), (optimum, future) in futures.items():
            results[detune, index] = (optimum, *future.result())
    with open(folder / f"calibration_{point}.csv", "w") as table:
        table.write("seed,offset_mv,detune,optimum,code,cycles\n")
        for (detune, index), (optimum, code, cycles) in sorted(results.items()):
            table.write(f"{CALIBRATION_SEEDS[index]},{draws[index] * 1e3:.3f},{detune:g},{optimum},"
                        f"{'' if code is None else code},{cycles}\n")
    for index, offset in enumerate(draws):
        landed = [results[detune, index][1] is not None and
                  abs(results[detune, index][1] - results[detune, index][0]) <= 1 for detune in detunes]
        hits += all(landed)
        for detune in detunes:
            optimum, code, cycles = results[detune, index]
            worst_cycles = max(worst_cycles, cycles)
            print(f"# {point} coil {detune:+.0%} offset {offset * 1e3:+.2f} mV: code {code}, "
                  f"optimum {optimum}, {cycles} cycles")
    return hits, worst_cycles


def write_curves(folder, params, predicted, measured):
    """Model and transistor points for the datasheet's plots, and the model's best code at
    the calibration point with the nominal coil."""
    with open(folder / "check.csv", "w") as table:
        table.write("dbm,load_ohm,model_v,transistor_v\n")
        for (dbm, load) in sorted(predicted):
            table.write(f"{dbm},{load:g},{predicted[dbm, load]:.5f},{measured[dbm, load]:.5f}\n")
    with open(folder / "model_power.csv", "w") as table:
        table.write("dbm,load_ohm,model_v\n")
        for load in CHECK_LOADS:
            for dbm in np.arange(-14, -3.9, 0.5):
                rail = model_sweep(folder / "curves", params, dbm, load, 0, name="power")[CHECK_CODE]
                table.write(f"{dbm:g},{load:g},{rail:.5f}\n")
    dbm, load, detune_size = CALIBRATION_POINTS["60k"]
    with open(folder / "model_code.csv", "w") as table:
        table.write("detune,code,model_v\n")
        for detune in (-detune_size, 0, detune_size):
            rails = model_sweep(folder / "curves", params, dbm, load, detune, codes=range(32), name="code")
            for code, rail in rails.items():
                table.write(f"{detune:g},{code},{rail:.5f}\n")
            if detune == 0:
                best = max(rails, key=rails.get)
    return best


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/model"))
    folder.mkdir(parents=True, exist_ok=True)
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    try:
        params = fit(folder)
        for name, value in sorted(params.items()):
            print(f"# fit {name} = {value:.5g}")
        predicted, measured, held = check(folder, params)
        errors = []
        for point in sorted(predicted):
            error = 100 * abs(predicted[point] - measured[point]) / measured[point]
            errors.append(error)
            start_s, end_s = held[point]
            print(f"# {point[0]} dBm into {point[1] / 1e3:g} kOhm: model {predicted[point]:.4f} V, "
                  f"transistors {measured[point]:.4f} V, {error:.2f}%, "
                  f"held {start_s * 1e6:.2f} to {end_s * 1e6:.2f} us")
        print(f"rail_error_pct = {max(errors):.3f}")
        # against pce.best_code, the transistors' best code at the same point
        print(f"best_code = {write_curves(folder, params, predicted, measured)}")
        if corner == "tt":
            for point in CALIBRATION_POINTS:
                hits, cycles = calibrate(folder, params, point)
                suffix = "" if point == "60k" else f"_{point}"
                print(f"cal_hits{suffix} = {hits}")
                print(f"cal_cycles{suffix} = {cycles}")
    except (ModelError, PowerError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
