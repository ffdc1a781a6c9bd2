# ----------------------------------------------------------------------------
# anise_bench.py: decks, runs and trim shared by the command benches
# ----------------------------------------------------------------------------
import fcntl
import hashlib
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from anise_meas.rails import RailError, read_checked  # noqa: E402
from anise_meas.spicetime import halved  # noqa: E402
from anise_meas.runlog import check_log  # noqa: E402
from anise_meas.boi import boi_thresholds, input_at  # noqa: E402
from anise_meas.thresholds import first_rise, pg_edges, ramp_pair, ramp_thresholds  # noqa: E402
from anise_meas.trim import trim_code  # noqa: E402

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=12
set ngbehavior=hsa
"""

# Threshold of one comparator input device; its draw marks the die. The
# extracted core is flat and Magic numbers its devices in extraction order,
# so there the device is found by its model and its gate on VSENSE.
DIE_MODEL = "sky130_fd_pr__pfet_01v8_lvt"
DIE_MARK = f"@m.xdut.xcore.xcmp.xm1a.m{DIE_MODEL}[delvto]"


def die_mark(netlist):
    """Probe of the die mark device in a netlist text."""
    inside = False
    for line in netlist.lower().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = words[1] == "anise_core"
        elif words[0].startswith(".ends"):
            inside = False
        elif inside and len(words) > 5 and words[5] == DIE_MODEL and words[2] == "vsense":
            return f"@m.xdut.xcore.{words[0]}.m{DIE_MODEL}[delvto]"
    return DIE_MARK

def signoff_init():
    """Lines of the .spiceinit that signoff gives its own runs.

    ngspice reads the run folder's .spiceinit in place of the one in
    SPICE_USERINIT_DIR, so the bench's own file repeats signoff's lines, or
    the compiled models that they load are missing.
    """
    folder = os.environ.get("SPICE_USERINIT_DIR")
    if not folder:
        return ""
    path = pathlib.Path(folder) / ".spiceinit"
    if not path.is_file():
        raise BenchError(f"SPICE_USERINIT_DIR is set but {path} does not exist")
    text = path.read_text()
    return text if text.endswith("\n") else text + "\n"


TRIM_TEMP = 27.0

# Nodes saved in every run, all of them checked against the rails
NODES = (
    "v(vstore)",
    "v(pg)",
    "v(xdut.xcore.vref)",
    "v(xdut.xcore.vsense)",
    "v(xdut.rdy)",
    "v(xdut.cmpo)",
    "v(boi)",
    "v(xdut.xcore.vwarn)",
    "v(xdut.warno)",
)

# The specification's threshold ramp, 0.9-1.5-0.9 V at 0.1 V/ms after 0 to
# 0.9 V at 1 V/ms, and the same swing again at 1 V/ms from 13.4 ms
RAMP_SLOW = "0 0 0.9m 0.9 1.4m 0.9 7.4m 1.5 13.4m 0.9"
RAMP_FAST = "13.6m 0.9 14.2m 1.5 14.4m 1.5 15.0m 0.9"
RAMP_SPLIT = 13.4e-3

UNTRIMMED_SLOW = 1.4e-3

WARNING_RAMP = "0 0 1.33m 1.33 1.43m 1.33 4.13m 1.6 7.13m 1.3"
WARNING_SLOW = 1.43e-3
WARNING_END  = "7.13m"

# Harvester and PG-switched load give about +0.3 and -0.3 V/ms on the store.
# After 6 ms (three or more cycles) the harvester stops while PG is low and
# a 1 Mohm bleed takes the store to 0.3 V. The harvester then resumes, PG
# must rise normally and fall once more, and the harvester stops again while
# PG is low. The bleed then takes the store to 10 mV, which ends the run.
# The load, like a processor, draws nothing at 0 V. The latches are bench
# state: currents into 1 pF that only ever charge.
HARVEST_STIMULUS = """
cstore vsrc 0 1.2n
bharv  0 vsrc i = 0.5u * max(0, min(1, (1 - v(stop1)) + v(low) * (1 - v(stop2))))
bload  vsrc 0 i = 0.75u * 0.5 * (1 + tanh((v(pg) - 0.5 * v(vstore)) / 0.02)) * max(0, min(1, v(vsrc) / 0.1))
bbleed vsrc 0 i = v(vsrc) / 1meg * max(0, min(1, v(stop1) * (1 - v(low)) + v(stop2)))
een    enx 0 vstore 0 1

* state latches: once past 0.3 a latch holds itself and settles at 1 in
* microseconds, so a condition that ends early cannot leave it half set
cstop1 stop1 0 1p
bstop1 0 stop1 i = 1u * max((time > 6m) * (v(pg) < 0.5 * v(vstore)), v(stop1) > 0.3) * (1 - v(stop1))
clow   low 0 1p
blow   0 low i = 1u * max((v(stop1) > 0.5) * (v(vsrc) < 0.3), v(low) > 0.3) * (1 - v(low))
crose  rose 0 1p
brose  0 rose i = 1u * max((v(low) > 0.5) * (v(pg) > 0.5 * v(vstore)), v(rose) > 0.3) * (1 - v(rose))
cstop2 stop2 0 1p
bstop2 0 stop2 i = 1u * max((v(rose) > 0.5) * (v(pg) < 0.5 * v(vstore)), v(stop2) > 0.3) * (1 - v(stop2))
cdone  done 0 1p
bdone  0 done i = 1u * max((v(stop2) > 0.5) * (v(vsrc) < 0.01), v(done) > 0.3) * (1 - v(done))
.ic v(vsrc)=0 v(stop1)=0 v(low)=0 v(rose)=0 v(stop2)=0 v(done)=0
"""

# latch states run from 0 to 1 V whatever VSTORE is, so they are bench
# nodes outside the rail check
HARVEST_LATCHES = ("v(low)", "v(done)")


class BenchError(RuntimeError):
    pass


class Bench:
    def __init__(self, name):
        self.name = name
        try:
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as missing:
            raise BenchError(f"{name}: {missing} is not set; run through signoff") from None
        (self.folder / ".spiceinit").write_text(signoff_init() + SPICEINIT)
        self.die_mark = die_mark(pathlib.Path(self.netlist).read_text())
        self.marks = []

    # Deck text
    # The trim run and every measurement share one netlist: the same devices
    # in the same order, so the mismatch draw is the same die. Only .param
    # values, the stimulus and .temp differ. Every run starts from all nodes
    # at 0 V with uic, which is the exact state at a 0 V supply, because a DC
    # solution of the divider can land on a false one.
    def deck(self, tag, code, stimulus, step, stop, extra=(), stop_when=None, temp=None,
             load_cap=None, tmax=None):
        includes = [f".include {self.header}"]
        if temp is not None:
            includes.append(f".temp {temp:g}")
        includes += [
            f".include {self.netlist}",
            f".include {ROOT}/spice/anise.spice",
            f".include {ROOT}/benches/fixture.spice",
            f".param code = {code}",
        ]
        if load_cap is not None:
            includes.append(f".param load_cap = {load_cap}")
        probes = [f"let die_mark = {self.die_mark}", f"print die_mark > {tag}.mark"]
        return self.write_deck(tag, includes, stimulus, NODES + tuple(extra), step, stop,
                               stop_when, probes, tmax)

    # One transient deck: includes, stimulus, the saved nodes written out
    # after the run, then any probes
    def write_deck(self, tag, includes, stimulus, nodes, step, stop, stop_when=None, probes=(),
                   tmax=None):
        saved = " ".join(nodes)
        limit = f" 0 {tmax}" if tmax else ""
        lines = [
            f"* {self.name} {tag}",
            *includes,
            ".option num_threads=1",
            stimulus.strip(),
            f".save {saved}",
            f".tran {step} {stop}{limit} uic",
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
        ]
        if stop_when:
            lines.append(f"stop when {stop_when}")
        lines += ["run", f"wrdata {tag}.txt {saved}", *probes, ".endc", ".end"]
        path = self.folder / f"{tag}.sp"
        path.write_text("\n".join(lines) + "\n")
        return path

    # Run and check
    def run(self, path, mark=True):
        result = subprocess.run(
            ["ngspice", "-b", path.name],
            cwd=self.folder,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
        )
        log = result.stdout
        (self.folder / f"{path.stem}.log").write_text(log)
        if result.returncode != 0:
            raise BenchError(f"{path.name}: ngspice exited {result.returncode}")
        check_log(log)
        if mark:
            self.marks.append(self.read_mark(path.stem))
        return log

    def read_mark(self, tag):
        text = (self.folder / f"{tag}.mark").read_text()
        match = re.search(r"die_mark\s*=\s*(\S+)", text)
        if not match:
            raise BenchError(f"{tag}: no die mark in the run")
        return float(match.group(1))

    # One transient, its log checked and its record checked against the rails.
    # A shared run is made once for every bench of a sign-off run that writes
    # the same deck on the same die (below).
    #
    # A run that jumps to a false solution of the divider gives no figure. Its
    # deck, record and log are kept as TAG.rails.sp, .txt and .log, TAG.rerun
    # says why, and the deck runs once more at half its largest time step,
    # whose record must pass the same check. On one netlist the jump comes and
    # goes with the step sequence (failure note on runs that visited a false
    # solution of the divider).
    def simulate(self, tag, code, stimulus, step, stop, extra=(), bench_state=(),
                 stop_when=None, temp=None, shared=False, load_cap=None, tmax=None):
        def transient(limit):
            path = self.deck(tag, code, stimulus, step, stop, extra, stop_when, temp, load_cap,
                             limit)
            if shared:
                self.run_shared(path)
            else:
                self.run(path)
            return read_checked(self.folder / f"{tag}.txt", NODES + tuple(extra), bench_state)

        try:
            return transient(tmax)
        except RailError as error:
            finer = halved(tmax or step)
            for suffix in ("sp", "txt", "log"):
                (self.folder / f"{tag}.{suffix}").rename(self.folder / f"{tag}.rails.{suffix}")
            (self.folder / f"{tag}.rerun").write_text(
                f"{tag}.sp left the rails: {error}\n"
                f"that deck, its record and log are kept as {tag}.rails.sp, .txt and .log; "
                f"{tag}.sp is the same deck with at most {finer} s a step\n"
            )
            print(f"{tag}: rerun at {finer} s a step, the first run left the rails", file=sys.stderr)
            return transient(finer)

    # Shared runs. Every command bench trims its die with the same deck, so
    # the first bench of a sign-off run to need it runs it and keeps the log,
    # record and die mark under the run's own folder, in shared-runs/. Any
    # later bench whose deck reads the same text (included files by their
    # contents, comments aside) copies those three files into its run folder,
    # checks the log and the rails on its copy as on its own run, and writes
    # TAG.shared naming the folder that ran it. Every sign-off run starts from
    # an empty folder, so no run reads another's. A run folder outside a
    # sign-off run's spec/BENCH/RUN tree runs the deck itself.
    SHARED = ("txt", "mark", "log")

    def deck_key(self, path):
        digest = hashlib.sha256((self.folder / ".spiceinit").read_bytes())

        # The deck's own includes (header, cells, macro, fixture) by their
        # text; the kit's files that they include, by their paths
        def add(text, deeper):
            for line in text.splitlines():
                words = line.split()
                if not words or words[0].startswith("*"):
                    continue
                if deeper and words[0].lower() == ".include":
                    add(pathlib.Path(words[1]).read_text(), False)
                else:
                    digest.update(line.encode() + b"\n")

        add(path.read_text(), True)
        return digest.hexdigest()

    def run_shared(self, path):
        if self.folder.parent.parent.name != "spec":
            self.run(path)
            return
        store = self.folder.parents[2] / "shared-runs"
        store.mkdir(exist_ok=True)
        key = self.deck_key(path)
        kept = store / key
        with open(store / f"{key}.lock", "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            if not kept.is_dir():
                self.run(path)
                staging = store / f"{key}.part"
                shutil.rmtree(staging, ignore_errors=True)
                staging.mkdir()
                for suffix in self.SHARED:
                    shutil.copyfile(self.folder / f"{path.stem}.{suffix}", staging / f"run.{suffix}")
                (staging / "from").write_text(f"{self.folder}\n")
                staging.rename(kept)
                return
        for suffix in self.SHARED:
            shutil.copyfile(kept / f"run.{suffix}", self.folder / f"{path.stem}.{suffix}")
        source = (kept / "from").read_text().strip()
        (self.folder / f"{path.stem}.shared").write_text(
            f"{path.name} was not run here: its deck reads the same as the one run in\n{source}\n"
            "and that run's log, record and die mark were copied here\n"
        )
        check_log((self.folder / f"{path.stem}.log").read_text())
        self.marks.append(self.read_mark(path.stem))

    # Trim: one rising ramp at 27 C from 1.1 V, up to 1.95 V, stopped once PG
    # has risen. A ramp on which PG never rises fails the bench.
    def trim(self, extra=()):
        self.trim_record = self.untrimmed_ramp("trim", TRIM_TEMP, extra, shared=True)
        record = self.trim_record
        self.v_untrimmed = first_rise(record["time"], record["v(vstore)"], record["v(pg)"])
        self.code = trim_code(self.v_untrimmed)
        return self.code

    # The trim ramp at code 16, at temp or at the corner's own temperature:
    # 0 to 1.1 V at 1 V/ms, held for 0.3 ms, then 0.1 V/ms. 1.1 V is the
    # lowest untrimmed threshold that the specification allows, and a PG rise
    # before the slow part fails the bench.
    def untrimmed_ramp(self, tag, temp=None, extra=(), shared=False):
        stimulus = f"""
vsrc vsrc 0 pwl(0 0 1.1m 1.1 {UNTRIMMED_SLOW:.6g} 1.1 9.9m 1.95)
een  enx 0 vstore 0 1
"""
        record = self.simulate(
            tag, 16, stimulus, "2u", "9.9m", extra=extra, stop_when="v(pg) > 0.9", temp=temp,
            shared=shared,
        )
        rises = [e for e in pg_edges(record["time"], record["v(vstore)"], record["v(pg)"])
                 if e.kind == "rise"]
        if rises and rises[0].time < UNTRIMMED_SLOW:
            raise BenchError(f"{tag}: PG rose at {rises[0].vstore:.4f} V, before the 0.1 V/ms part")
        return record

    # The warning ramp: 0 to 1.33 V at 1 V/ms, on which PG rises, then 1.33 to
    # 1.6 to 1.30 V at 0.1 V/ms. The release lies near 1.41 V and can sit
    # 60 mV higher on a die, so the ramp runs past 1.5 V, and BOI's lowest
    # allowed level, 1.34 V, lies inside the slow fall. 2 us a step, as on the
    # specification's ramp: with 5 us steps one run of a planted fault's
    # thirty stopped on a collapsed time step (failure note on the sign-off's
    # time budget). A shared run, for the boi and fall benches.
    def warning_ramp(self, code):
        stimulus = f"""
vsrc vsrc 0 pwl({WARNING_RAMP})
een  enx 0 vstore 0 1
"""
        record = self.simulate("warning", code, stimulus, "2u", WARNING_END, shared=True)
        warning = boi_thresholds(record["time"], record["v(vstore)"], record["v(boi)"])
        if warning.release_time < WARNING_SLOW:
            raise BenchError(f"BOI released at {warning.release:.4f} V, before the slow ramp began")
        return record, warning

    # The warning comparator's input at its trip on the warning ramp, read
    # 2 us before BOI rises, because BOI's edge moves the tap to the release
    def warning_trip(self, record, warning):
        return input_at(record["time"], record["v(xdut.xcore.vwarn)"],
                        record["v(xdut.xcore.vref)"], warning.level_time - 2e-6)

    # The specification's threshold ramp at this corner, with the 1 V/ms
    # swing after it when fast is set. It is a shared run, so the trim and
    # wake benches of one die run it once between them.
    def corner_ramp(self, tag, code, fast=False, temp=None):
        points = RAMP_SLOW + (" " + RAMP_FAST if fast else "")
        stop = "15.0m" if fast else "13.4m"
        stimulus = f"""
vsrc vsrc 0 pwl({points})
een  enx 0 vstore 0 1
"""
        record = self.simulate(tag, code, stimulus, "2u", stop, temp=temp, shared=True)
        time, vstore, pg = record["time"], record["v(vstore)"], record["v(pg)"]
        if fast:
            return ramp_pair(time, vstore, pg, RAMP_SPLIT)
        return ramp_thresholds(time, vstore, pg)

    # Die check: every run of this bench must carry the same mismatch draw.
    def same_die(self):
        if not self.marks:
            raise BenchError("no run carried a die mark")
        spread = max(self.marks) - min(self.marks)
        if spread > 1e-9 * max(1e-3, max(abs(m) for m in self.marks)):
            raise BenchError(f"runs of one bench drew different dies: {self.marks}")
        return 1


def figure(name, value, digits=5):
    print(f"{name} = {value:.{digits}g}")


def main(body):
    try:
        body()
    except Exception as error:  # every failure is a failed run
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
