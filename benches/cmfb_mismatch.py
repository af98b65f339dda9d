#!/usr/bin/env python3
import argparse
import os
import statistics
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
KIT = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
       "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
       "continuous/models_fet.spice", "continuous/models_bjt.spice",
       "continuous/models_diodes.spice", "continuous/models_resistors.spice",
       "continuous/models_capacitors.spice", "corners/tt.spice",
       "corners/tt/specialized_cells.spice", "rescap/res_typical__cap_typical.spice",
       "rescap/res_typical__cap_typical__lin.spice"]
HEADER = ("* tt, 1.8 V, 27 C, mismatch on\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n"
          ".param corner_factor=1\n.param process_mc_factor=1\n.param mismatch_factor=1\n"
          + "".join(f".include {LIBS / f}\n" for f in KIT) + ".temp 27\n")

# Device groups of vga_stage. mult = 1e8 on a kit instance takes out its mismatch draw (the
# kit divides it by sqrt(mult)) and leaves its current, and the seeds' draws keep their order
GROUPS = {
    "sense pair": ["XMC1", "XMC2", "XMC3", "XMC4"],
    "replica load": ["XMLR"],
    "loads": ["XML1", "XML2"],
    "CMFB mirror": ["XMCP1", "XMCP2"],
    "follower": ["XMF", "XMB2"],
    "IC1 mirror": ["XMD1", "XMSR1", "XMSR2", "XMSR3", "XMSR4", "XMS1", "XMS2"],
    "IB currents": ["XMB0", "XMXR", "XMXC", "XMXT", "XMB1"],
    "pair and tail": ["XM1", "XM2", "XMD2", "XMT"],
    "PMOS sources": ["XMP1", "XMP2"],
}


def replace(text, name, line):
    out = []
    for old in text.splitlines():
        fields = old.split()
        out.append(line if fields and fields[0] == name else old)
    return "\n".join(out)


def frozen(text, names):
    out = []
    for old in text.splitlines():
        fields = old.split()
        out.append(old + " mult=1e8" if fields and fields[0] in names else old)
    return "\n".join(out)


def sense_pair(text, w, l):
    for name, drain, gate in [("XMC1", "CX", "OUTP"), ("XMC2", "CX", "OUTN"),
                              ("XMC3", "Y", "REP"), ("XMC4", "Y", "REP")]:
        text = replace(text, name, f"{name} {drain} {gate} CT VSS sky130_fd_pr__nfet_01v8 "
                       f"W={w} L={l} nf=1 ad={0.29 * w:.3f} as={0.29 * w:.3f} "
                       f"pd={2 * w + 0.58:.2f} ps={2 * w + 0.58:.2f}")
    return text


def full_replica(text):
    # replica at the load's size and current: ten fingers, 10 IC1 of sinks, 40 uA of IB
    text = replace(text, "XMLR", "XMLR VDD VDD REP REP sky130_fd_pr__nfet_01v8_lvt W=24 L=0.25 "
                   "nf=10 ad=3.83 as=3.83 pd=29.6 ps=29.6")
    text = replace(text, "XMXC", "XMXC REP REP RX RX sky130_fd_pr__nfet_01v8_lvt W=40 L=0.25 "
                   "nf=10 ad=7 as=7 pd=52 ps=52")
    extra = [f"XMSR{i} REP IC1 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=2 ad=1.74 as=1.74 "
             "pd=12.87 ps=12.87" for i in range(5, 11)]
    extra.append("XMXR2 RX IB VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=1 nf=12 ad=3.9 as=3.9 "
                 "pd=30 ps=30")
    return text.replace(".ends vga_stage", "\n".join(extra) + "\n.ends vga_stage")


def currents(code):
    ictrl = (code - 31.5) * 1e-6
    return (22e-6 - ictrl + ictrl ** 2 / 80e-6, 22e-6 + ictrl + ictrl ** 2 / 80e-6)


# One stage, inputs tied at 1.1 V, 150 fF a side; the error is the mean of the two loads'
# currents against 10 (IC1 + 4 uA), read from the loads themselves
def run(out, tag, cell, seed, code, ac=False):
    ic1, ic2 = currents(code)
    control = ["set num_threads=1", "op",
               "let a = @m.xs.xml1.msky130_fd_pr__nfet_01v8_lvt[id]",
               "let b = @m.xs.xml2.msky130_fd_pr__nfet_01v8_lvt[id]",
               'echo "LOADS $&a $&b"']
    if ac:
        control += ["ac dec 50 1e6 1e10", "let g = vdb(op, on)",
                    "let g0 = g[0] - 3", "meas ac bw when g = g0 fall=1", 'echo "BW $&bw"']
    deck = "\n".join([
        f"* cmfb_mismatch {tag} code {code} seed {seed}", HEADER,
        f".option seed={seed} reltol=1e-4", cell,
        "VDD vdd 0 1.8", "VCM in 0 1.1", "VP inp in ac 0.5", "VN inn in ac -0.5",
        f"I1 vdd ic1 {ic1}", f"I2 vdd ic2 {ic2}", "IB vdd ib 10u",
        "XS vdd 0 inp inn op on ic1 ic2 ib vga_stage", "CP op 0 150f", "CN on 0 150f",
        ".control", *control, ".endc", ".end", ""])
    path = out / f"{tag.replace(' ', '_')}_c{code}_s{seed}_{int(ac)}.sp"
    path.write_text(deck)
    text = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True).stdout
    result = {}
    for line in text.splitlines():
        if line.startswith("LOADS"):
            a, b = (float(x) for x in line.split()[1:3])
            result["err"] = 100 * ((a + b) / 2 / (10 * (ic1 + 4e-6)) - 1)
        elif line.startswith("BW"):
            fields = line.split()
            if len(fields) < 2:
                raise SystemExit(f"{path}: no bandwidth in ngspice's output")
            result["bw"] = float(fields[1])
    if "err" not in result:
        raise SystemExit(f"{path}: no load currents in ngspice's output")
    return result


def spread(out, tag, cell, code, samples, jobs):
    with ThreadPoolExecutor(jobs) as pool:
        errs = [r["err"] for r in pool.map(lambda s: run(out, tag, cell, s, code),
                                           range(1, samples + 1))]
    return statistics.mean(errs), statistics.pstdev(errs), min(errs), max(errs)


def main():
    ap = argparse.ArgumentParser(
        description="vga_stage's CMFB over mismatch at tt: each device group's share of the "
        "load current error at code 63, and three resizings (A1 sense pair 4/2, A2 with a "
        "full-size replica, A3 with the sense pair 8/4)")
    ap.add_argument("--samples", type=int, default=30)
    ap.add_argument("--jobs", type=int, default=4)
    ap.add_argument("--out", default=str(ROOT / "build/cmfb_mismatch"))
    args = ap.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    tree = (ROOT / "spice/vga_stage.spice").read_text()
    everyone = sum(GROUPS.values(), [])

    print(f"contributions at code 63, {args.samples} samples: sigma of the load error in %")
    for group, names in GROUPS.items():
        cell = frozen(tree, [n for n in everyone if n not in names])
        _, sd, _, _ = spread(out, "only " + group, cell, 63, args.samples, args.jobs)
        print(f"  {group:14s} {sd:5.2f}")

    attempts = {"tree": tree, "A1": sense_pair(tree, 4, 2),
                "A2": full_replica(sense_pair(tree, 4, 2)),
                "A3": full_replica(sense_pair(tree, 8, 4))}
    print(f"attempts, {args.samples} samples: mean, sigma, least and most in %; "
          "one stage's bandwidth at code 63")
    for tag, cell in attempts.items():
        cols = []
        for code in (0, 63):
            m, sd, lo, hi = spread(out, tag, cell, code, args.samples, args.jobs)
            cols.append(f"code {code}: {m:5.2f} {sd:5.2f} {lo:6.2f} {hi:6.2f}")
        bw = run(out, tag, cell, 1, 63, ac=True).get("bw", float("nan")) / 1e6
        print(f"  {tag:5s} " + " | ".join(cols) + f" | {bw:.0f} MHz")


if __name__ == "__main__":
    main()
