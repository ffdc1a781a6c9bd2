# ----------------------------------------------------------------------------
# spread.py: device threshold shares of the untrimmed trip point
# ----------------------------------------------------------------------------
# A nominal die is settled by a transient, then held at that operating point
# while each device's threshold is moved by 1 mV in turn. The shift of the
# comparator's trip point at its input, times the divider gain and the
# device's own threshold sigma from the kit's mismatch slope, is its share of
# the untrimmed spread at VSTORE. Only threshold mismatch is counted.
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))

from anise_meas.runlog import check_log  # noqa: E402

# Kit mismatch slopes of the threshold, V um
SLOPE = {
    "nfet_01v8":     3.356e-3,
    "nfet_01v8_lvt": 5.456e-3,
    "pfet_01v8":     5.856e-3,
    "pfet_01v8_lvt": 10.89e-3,
}

BLOCKS = {"anise_iref": "xref", "anise_vref": "xvref", "anise_cmp": "xcmp"}
VSTORE = 1.3
STEP = 1e-3

# Divider gain at code 16, R_tot(16) over R_low in runs of the string
GAIN = 320 / 100


class SpreadError(RuntimeError):
    pass


def devices(netlist):
    """(block, path, model, w, l) of every MOS in the three blocks."""
    found = []
    block = None
    for line in pathlib.Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            block = words[1] if words[1] in BLOCKS else None
            continue
        if words[0].lower().startswith(".ends"):
            block = None
            continue
        if block is None or not words[0].upper().startswith("XM"):
            continue
        model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
        if model is None:
            continue
        sizes = dict(re.findall(r"\b([WLwl])=([0-9.eE+-]+)", line))
        sizes = {key.upper(): float(value) for key, value in sizes.items()}
        kind = model.replace("sky130_fd_pr__", "")
        if kind not in SLOPE:
            raise SpreadError(f"no mismatch slope for {kind}")
        found.append((block, f"{BLOCKS[block]}.{words[0].lower()}", kind, sizes["W"], sizes["L"]))
    if not found:
        raise SpreadError("no devices found in the netlist")
    return found


def run(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SpreadError(f"{name}: ngspice exited {result.returncode}")
    check_log(result.stdout)
    return result.stdout


CIRCUIT = """
vsup vstore 0 {supply}
ven  en 0 {enable}
xref  vstore 0 en vbp vbn rdy anise_iref
xvref vstore 0 vbp vref anise_vref
xcmp  vstore 0 vbp vbn rdy inp vref out anise_cmp
vinp  inp 0 {inp}
cout  out 0 50f
"""


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    parts = devices(netlist)

    # Settle from 0 V with EN low, then enabled, input below VREF
    settle = [
        "* spread settle", f".include {header}", f".include {netlist}",
        CIRCUIT.format(supply=f"pwl(0 0 1m {VSTORE})", enable=f"pwl(0 0 1.2m 0 1.21m {VSTORE})", inp="0.2"),
        ".option method=gear", ".tran 2u 2.5m uic", ".control", "run", "let last = length(time) - 1",
        "print v(vbp)[last] v(vbn)[last] v(rdy)[last] v(vref)[last]",
        "print xref.ng[last] xref.ns[last] xref.vc[last]",
    ] + [f"print @m.{path}.msky130_fd_pr__{kind}[delvto]" for _, path, kind, _, _ in parts] + [".endc", ".end"]
    log = run(folder, "settle", "\n".join(settle))
    nodes = {}
    for name, value in re.findall(r"^([\w.()]+)\[last\]\s*=\s*([-0-9.eE+]+)", log, re.M):
        nodes[name.replace("v(", "").replace(")", "")] = float(value)
    if len(nodes) < 7:
        raise SpreadError(f"settle run printed {len(nodes)} of 7 nodes")
    if nodes["rdy"] < 0.9 * VSTORE:
        raise SpreadError(f"RDY is {nodes['rdy']:.3f} V after settling")
    shifts = [float(value) for value in re.findall(r"\[delvto\]\s*=\s*([-0-9.eE+]+)", log)]
    if len(shifts) != len(parts):
        raise SpreadError(f"settle run printed {len(shifts)} of {len(parts)} thresholds")
    nodeset = " ".join(f"v({name})={value:.6f}" for name, value in nodes.items())

    # Trip at the input: VINP where OUT crosses VSTORE/2
    vref = nodes["vref"]
    lines = [
        "* spread", f".include {header}", f".include {netlist}",
        CIRCUIT.format(supply=f"{VSTORE}", enable=f"{VSTORE}", inp=f"{vref}"),
        f".nodeset {nodeset}", ".control",
        f"dc vinp {vref - 0.03:.6f} {vref + 0.03:.6f} 0.05m",
        f"meas dc trip0 find v(inp) when v(out)={VSTORE / 2} cross=1",
    ]
    for index, ((_, path, kind, _, _), shift) in enumerate(zip(parts, shifts)):
        instance = f"@m.{path}.msky130_fd_pr__{kind}[delvto]"
        lines += [
            f"alter {instance} = {shift + STEP:.9g}",
            f"dc vinp {vref - 0.03:.6f} {vref + 0.03:.6f} 0.05m",
            f"meas dc trip{index + 1} find v(inp) when v(out)={VSTORE / 2} cross=1",
            f"alter {instance} = {shift:.9g}",
        ]
    lines += [".endc", ".end"]
    log = run(folder, "spread", "\n".join(lines))
    trips = {int(k): float(v) for k, v in re.findall(r"^trip(\d+)\s*=\s*([-0-9.eE+]+)", log, re.M)}
    if len(trips) != len(parts) + 1:
        raise SpreadError(f"{len(parts) + 1 - len(trips)} trip measurements failed")

    # Shares at VSTORE
    shares = []
    for index, (block, path, kind, width, length) in enumerate(parts):
        sensitivity = (trips[index + 1] - trips[0]) / STEP
        sigma = SLOPE[kind] / math.sqrt(width * length)
        shares.append((block, path, 1e3 * GAIN * sensitivity * sigma))
    with open(folder / "shares.txt", "w") as table:
        for block, path, share in sorted(shares, key=lambda row: -abs(row[2])):
            table.write(f"{path:24s} {share:+8.3f} mV\n")

    total = 0.0
    for block in BLOCKS:
        part = math.sqrt(sum(share ** 2 for name, _, share in shares if name == block))
        total += part ** 2
        print(f"sigma_{block.replace('anise_', '')}_mv = {part:.3f}")
    print(f"sigma_total_mv = {math.sqrt(total):.3f}")
    print(f"trip_input_v = {trips[0]:.5f}")
    top = sorted(shares, key=lambda row: -abs(row[2]))[:3]
    for rank, (_, path, share) in enumerate(top, 1):
        print(f"top{rank}_mv = {abs(share):.3f}")
        print(f"top{rank} is {path}", file=sys.stderr)


try:
    main()
except Exception as error:  # every failure is a failed run
    print(f"bench failed: {error}", file=sys.stderr)
    sys.exit(1)
