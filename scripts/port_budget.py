import argparse
import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
PARTS = ("rectifier", "tuning_bank", "tank_capacitor", "limiter", "wire")
CORNER_FILES = {"nom": "typical", "high": "high", "low": "low"}


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def corner_header(corner):
    if "PDK_ROOT" not in os.environ:
        fail("PDK_ROOT is not set")
    kit = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined")
    process = corner["process"]
    res = corner.get("res", "nom")
    cap = corner.get("cap", "nom")
    rescap = f"res_{CORNER_FILES[res]}__cap_{CORNER_FILES[cap]}"
    lines = [
        ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
        ".param process_mc_factor=1", ".param mismatch_factor=1",
        f".include {kit}/continuous/parameters_fet_{process}.spice",
        f".include {kit}/continuous/parameters_res_{res}.spice",
        f".include {kit}/continuous/parameters_cap_{cap}.spice",
    ]
    lines += [f".include {kit}/continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [
        f".include {kit}/corners/{process}.spice",
        f".include {kit}/corners/{process}/specialized_cells.spice",
        f".include {kit}/rescap/{rescap}.spice",
        f".include {kit}/rescap/{rescap}__lin.spice",
        f".temp {corner['temp']}",
    ]
    return "\n".join(lines)


def gated_copy(source, target):
    """The netlist with every sw_fox_cap-scaled value also scaled by wire_on."""
    text = pathlib.Path(source).read_text()
    if "sw_fox_cap" not in text:
        fail(f"{source} has no capacitance scaled by sw_fox_cap")
    target.write_text(text.replace("sw_fox_cap", "(sw_fox_cap*wire_on)"))


def wire_estimates():
    """The top's wire loads on rf_p and rf_n, moved onto the wire part's leads."""
    found = re.findall(r"^cwire_rf_([pn]) rf_\1 vss \{(\S+)\*sw_fox_cap\}$",
                       (ROOT / "circuit/abbrect.spice").read_text(), re.M)
    if sorted(side for side, _ in found) != ["n", "p"]:
        fail("circuit/abbrect.spice has no wire load of the form "
             "'cwire_rf_p rf_p vss {C*sw_fox_cap}' on each RF net")
    return "\n".join(f"cwire_{side} wire_{side} 0 {{{value}*sw_fox_cap*wire_on}}"
                     for side, value in found)


# A zero-volt source in each lead of each part gives that part's own fundamental current, so
# one run holds the whole budget at one corner. With wire_on at 0 every capacitance that
# follows sw_fox_cap (wiring and MIM plates) is gone, and the difference is the passive share.
def deck(args, corner, wire_on):
    bits = [(args.code >> k) & 1 for k in range(5)]
    limiter = (ROOT / "circuit/limiter.spice").read_text()
    bias = (ROOT / "circuit/bias.spice").read_text()
    leads = "\n".join(f"v{part}_{side} rf_{side} {part}_{side} 0"
                      for part in PARTS for side in "pn")
    probes = " ".join(PARTS)
    return f"""port budget at code {args.code}
{corner_header(corner)}
.param wire_on = {wire_on}
.include rectifier.spice
.include tuning_bank.spice
.include tank_capacitor.spice
{limiter}
{bias}

* SUPPLIES AND CODE
vrail vrail 0 1.35
ibias vrail ibias 100n
vref_source vref_in 0 0.6
rref vref_in vref 10k
vrst rst_n 0 1.35
{chr(10).join(f"vb{k} b{k} 0 {1.35 * bits[k]}" for k in range(5))}

* CARRIER
vp rf_p middle sin(0 0.85 900e6)
vn rf_n middle sin(0 -0.85 900e6)
rmiddle middle 0 1g

* PARTS
{leads}
xrectifier rectifier_p rectifier_n vrail 0 rectifier
xbank tuning_bank_p tuning_bank_n vrail 0 vref rst_n b4 b3 b2 b1 b0 tuning_bank
xtank tank_capacitor_p tank_capacitor_n vref 0 tank_capacitor
xbias vrail 0 ibias nbias bias
xlimiter vrail 0 vref nbias limiter_p limiter_n limiter
{wire_estimates()}

.option klu
.control
set num_threads=1
let omega = 2 * pi * 900e6
let period = 1 / 900e6
let tstep = period / 50
let stop = {args.periods} * period
let start = stop - 20 * period
tran $&tstep $&stop $&start $&tstep
linearize
let last = length(time) - 2
let phase = omega * time[0,last]
let vd = v(rf_p)[0,last] - v(rf_n)[0,last]
let vs = mean(vd * sin(phase))
let vc = mean(vd * cos(phase))
foreach part {probes}
  let id = (i(v{{$part}}_p)[0,last] - i(v{{$part}}_n)[0,last]) / 2
  let is = mean(id * sin(phase))
  let ic = mean(id * cos(phase))
  let g = 1e6 * (is * vs + ic * vc) / (vs * vs + vc * vc)
  let cap = 1e15 * (ic * vs - is * vc) / (vs * vs + vc * vc) / omega
  echo "part $part cap $&cap g $&g"
end
.endc
.end
"""


def run(args, name, corner, wire_on):
    folder = pathlib.Path(args.out) / f"{name}_{wire_on}"
    folder.mkdir(parents=True, exist_ok=True)
    for part, source in (("rectifier", args.rectifier), ("tuning_bank", args.bank),
                         ("tank_capacitor", args.tank)):
        gated_copy(source, folder / f"{part}.spice")
    (folder / "run.sp").write_text(deck(args, corner, wire_on))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                          text=True, timeout=args.minutes * 60)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    found = {}
    for line in done.stdout.splitlines():
        match = re.match(r"part (\w+) cap (\S+) g (\S+)$", line.strip())
        if match:
            found[match[1]] = (float(match[2]), float(match[3]))
    if set(found) != set(PARTS):
        fail(f"{folder}/run.log: parts read {sorted(found)}, ngspice exit {done.returncode}")
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--rectifier", default="build/layout/rectifier/rectifier.scaled.spice")
    parser.add_argument("--bank", default="build/plates/tuning_bank.spice")
    parser.add_argument("--tank", default="build/layout/tank_capacitor/tank_capacitor.scaled.spice")
    parser.add_argument("--code", type=int, default=16)
    parser.add_argument("--periods", type=int, default=900)
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_cold", "ff_hot"])
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--minutes", type=float, default=30)
    parser.add_argument("--out", default="build/port_budget")
    args = parser.parse_args()

    corners = {c["name"]: c for c in
               tomllib.loads((ROOT / "signoff/block_corners.toml").read_text())["corner"]}
    for name in args.corners:
        if name not in corners:
            fail(f"no corner {name} in signoff/block_corners.toml")
    jobs = [(name, wire_on) for name in args.corners for wire_on in (1, 0)]
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        futures = {job: pool.submit(run, args, job[0], corners[job[0]], job[1]) for job in jobs}
        results = {job: future.result() for job, future in futures.items()}

    lines = [f"code {args.code}, 1.7 V peak, rail 1.35 V, read over 20 periods ending at "
             f"period {args.periods}; cap fF (passive share fF), g uS"]
    lines.append("part".ljust(16) + "".join(name.rjust(26) for name in args.corners))
    totals = {name: [0.0, 0.0, 0.0] for name in args.corners}
    for part in PARTS:
        row = part.ljust(16)
        for name in args.corners:
            cap, g = results[(name, 1)][part]
            passive = cap - results[(name, 0)][part][0]
            totals[name][0] += cap
            totals[name][1] += passive
            totals[name][2] += g
            row += f"{cap:9.2f} ({passive:5.2f}) {g:7.2f}".rjust(26)
        lines.append(row)
    row = "port".ljust(16)
    for name in args.corners:
        cap, passive, g = totals[name]
        row += f"{cap:9.2f} ({passive:5.2f}) {g:7.2f}".rjust(26)
    lines.append(row)
    report = "\n".join(lines)
    (pathlib.Path(args.out) / "budget.txt").write_text(report + "\n")
    print(report)


if __name__ == "__main__":
    main()
