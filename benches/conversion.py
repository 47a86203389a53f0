import concurrent.futures
import math
import os
import queue
import re
import signal
import subprocess
import sys
import tempfile
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ctl.model import convert  # noqa: E402

BITS = 5
CLOCK_FALL_NS = 1.0
EDGE_NS = 0.1
CONVERT_NS = 100.0
PERIOD_NS = 200.0
LOAD = "100f"
SOURCE_OHMS = "1k"
STEP_NS = 0.1
# A cap of 1 ns moved the microvolt bench's trip points by up to 6.7 mV and stopped a run at ff, -40 C
# on a time step too small at VIN, so a conversion keeps the cap at the print step, given
# explicitly, unless its bench chose another from a comparison (CI budget, section Cost of a conversion).
MAX_STEP_NS = 0.1
SETTLED = 0.1
STROBE = "xdut.xtiming.ck"
D0_INPUT = "xdut.one0"
TIMING_TARGET = "build/extracted/ctl_timing.spice"
EXTRACTED_TIMING = ROOT / TIMING_TARGET
BEGIN = "begin conversion"
NUMBER = re.compile(r"^(\w+)\s+=\s+(\S+)\s*$", re.M)
NODE_VOLTAGE = re.compile(r"^\.ic\s+v\(([^()\s]+)\)\s*=\s*(\S+)\s*$")
TIME_OUT_S = 1800

# signoff already runs as many bench runs at once as the machine has cores, so a run keeps one
# one-thread ngspice process going: more processes than cores made every one of them slower
WORKERS = 1


class BenchError(Exception):
    pass


@dataclass
class Conversion:
    """What one conversion gave, in ns from t = 0 and in volts."""

    label: str
    volts: float
    values: dict = field(default_factory=dict)
    cpu_s: float = 0.0
    wall_s: float = 0.0
    stepped: bool = False


def sampling_edge_ns():
    return CLOCK_FALL_NS + EDGE_NS / 2


def clock_rise_ns():
    return CLOCK_FALL_NS + EDGE_NS + (CONVERT_NS - EDGE_NS) + EDGE_NS / 2


def read_supply(text):
    if text is None:
        raise BenchError("SIGNOFF_VDD is not set")
    try:
        vdd = float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is not a number: {text!r}") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise BenchError(f"SIGNOFF_VDD is {text}")
    return vdd


def model_code(volts, vdd):
    return convert(volts, vdd)[0]


def is_hierarchical(netlist):
    """Whether the converter's netlist keeps ctl_timing as a subcircuit, as its schematic does."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise BenchError(f"{netlist}: {error.strerror}") from None
    if not re.search(r"(?im)^\.subckt\s+ctl_adc5\b", text):
        raise BenchError(f"{netlist} holds no subcircuit ctl_adc5")
    return re.search(r"(?im)^\.subckt\s+ctl_timing\b", text) is not None


def node(name, hierarchical):
    """A node inside the converter: x.y.z on a schematic, x.y_z once the converter is extracted flat."""
    if hierarchical:
        return name
    first, _, rest = name.partition(".")
    return f"{first}.{rest.replace('.', '_')}"


def clock(vdd, low_ns=CONVERT_NS, period_ns=PERIOD_NS):
    """CLK high at t = 0, falling at 1 ns and low for low_ns between the half-supply points."""
    return f"Vclk CLK 0 PULSE({vdd} 0 {CLOCK_FALL_NS}n {EDGE_NS}n {EDGE_NS}n {low_ns - EDGE_NS}n {period_ns}n)"


def elements(header, netlist, vdd, conversion, stimulus=None):
    """The converter, its sources and its loads, for a conversion or for its operating point."""
    lines = [
        f"* ctl_adc5 conversion {conversion.label}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f"Vdd VDD 0 {vdd}",
        "Vss VSS 0 0",
        f"Vsource SOURCE 0 {conversion.volts:.12g}",
        f"Rsource SOURCE VIN {SOURCE_OHMS}",
        stimulus or clock(vdd),
        "Xdut VIN CLK D4 D3 D2 D1 D0 DONE VDD VSS ctl_adc5",
    ]
    return lines + [f"Cload_{pin} {pin} 0 {LOAD}" for pin in ["D4", "D3", "D2", "D1", "D0", "DONE"]]


def conversion_lines(vdd, hierarchical, stop_ns, measures=(), max_step_ns=MAX_STEP_NS):
    """The control lines that run one conversion and print its measures."""
    high = vdd * (1 - SETTLED)
    low = vdd * SETTLED
    half = vdd / 2
    lines = [f"tran {STEP_NS}n {stop_ns}n 0 {max_step_ns:g}n"]
    lines += [
        f"meas tran done_rise WHEN v(done)={half:.6g} RISE=1",
        f"meas tran strobe_rise WHEN v({node(STROBE, hierarchical)})={half:.6g} RISE=1",
        f"meas tran d0_input_rise WHEN v({node(D0_INPUT, hierarchical)})={high:.6g} RISE=LAST",
        f"meas tran hold_rise WHEN v(xdut.hold)={half:.6g} RISE=1",
    ]
    for row in range(BITS):
        lines += [f"meas tran strobe{row}_rise WHEN v(xdut.strobe{row})={half:.6g} RISE=1",
                  f"meas tran valid{row}_rise WHEN v(xdut.valid{row})={half:.6g} RISE=1"]
    # The plates of the bit just decided, in the row that fires next, are read as that row's strobe
    # passes 10 % of VDD: from VDD/2 on, the comparator's own kick moves them through the row.
    plate = node(f"xdut.xslice{BITS - 2}.b{BITS - 1}", hierarchical)
    lines.append(f"meas tran plate_settled WHEN v({plate})={vdd / 1024:.6g} FALL=1")
    for row in range(BITS - 1):
        plates = node(f"xdut.xslice{row}.b{row + 1}", hierarchical)
        lines.append(f"meas tran plates{row}_at_strobe FIND v({plates}) WHEN v(xdut.strobe{row})={low:.6g} RISE=1")
    lines += [
        "let last = length(time) - 1",
        "let end_ns = time[last] * 1e9",
        "print end_ns",
    ]
    for bit in range(BITS):
        pin = f"d{bit}"
        lines += [
            f"meas tran {pin}_up WHEN v({pin})={high:.6g} RISE=LAST",
            f"meas tran {pin}_down WHEN v({pin})={low:.6g} FALL=LAST",
            f"let {pin}_final = v({pin})[last]",
            f"print {pin}_final",
        ]
    return lines + list(measures)


def deck(header, netlist, vdd, conversions, hierarchical, stop_ns, start=None, stop_at_done=True, stimulus=None,
         measures=(), max_step_ns=MAX_STEP_NS, method=None):
    """One ngspice run of the conversions one after the other, each from the operating point at its own input.

    A conversion after the first sets the source with alter and runs a new transient, so the
    run reads the netlist and sets up its devices once for all of them.
    """
    if not conversions:
        raise BenchError("a deck needs at least one conversion")
    lines = elements(header, netlist, vdd, conversions[0], stimulus)
    if start is not None:
        lines.append(f'.include "{start}"')
    if method is not None:
        lines.append(f".options method={method}")

    lines += [".control", "set num_threads=1"]
    if stop_at_done:
        lines.append(f"stop when v(done) > {vdd * (1 - SETTLED):.6g}")
    for index, conversion in enumerate(conversions):
        if index:
            lines += ["destroy all", f"alter vsource dc={conversion.volts:.12g}"]
        lines.append(f"echo {BEGIN} {conversion.label}")
        lines += conversion_lines(vdd, hierarchical, stop_ns, measures, max_step_ns)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parts_of(text, conversions):
    """The printed text of each conversion of a run, refused unless each begins once and in order."""
    found = re.split(rf"(?m)^{BEGIN} (\S+)\s*$", text)
    labels = found[1::2]
    wanted = [conversion.label for conversion in conversions]
    if labels != wanted:
        raise BenchError(f"the run began {', '.join(labels) or 'no conversion'}, not {', '.join(wanted)}")
    return found[2::2]


def run_all(conversions, vdd, folder, header, netlist, stop_ns, start=None, stop_at_done=True, stimulus=None,
            measures=(), max_step_ns=MAX_STEP_NS, method=None):
    """Simulate the conversions in one ngspice process and read the measures of each.

    Returns the conversions and the process's CPU seconds, which they share alike.
    """
    name = re.sub(r"[^\w.+-]", "_", conversions[0].label)
    path = Path(folder, f"{name}.sp")
    path.write_text(deck(header, netlist, vdd, conversions, is_hierarchical(netlist), stop_ns, start, stop_at_done,
                         stimulus, measures, max_step_ns, method))
    started = time.perf_counter()
    output, cpu_s = ngspice(path, Path(folder, f"{name}.log"), ", ".join(c.label for c in conversions))
    wall_s = time.perf_counter() - started
    for conversion, text in zip(conversions, parts_of(output, conversions)):
        conversion.cpu_s = cpu_s / len(conversions)
        conversion.wall_s = wall_s / len(conversions)
        conversion.stepped = "gmin stepping" in text
        conversion.values = read_values(text, conversion.label)
    return conversions, cpu_s


def run(conversion, vdd, folder, header, netlist, stop_ns, start=None, stop_at_done=True, stimulus=None, measures=(),
        max_step_ns=MAX_STEP_NS, method=None):
    """Simulate one conversion in its own ngspice process and read its measures."""
    return run_all([conversion], vdd, folder, header, netlist, stop_ns, start, stop_at_done, stimulus, measures,
                   max_step_ns, method)[0][0]


def batches(items, count=WORKERS):
    """The items dealt into count runs in turn, so that every run takes inputs from the whole range."""
    if count < 1:
        raise BenchError(f"{count} runs")
    return [items[index::count] for index in range(count) if items[index::count]]


def start_point(folder, header, netlist, vdd, volts, stimulus=None):
    """The node set that every conversion of a bench at one point starts from, and the CPU seconds of its run.

    The converter's operating point with CLK high takes hundreds of Newton iterations with gmin
    stepping, half of a conversion at ff, -40 C. Found once at volts and given to the others as
    a node set, it leaves Newton only the nodes that follow VIN to move. The latches and the
    register start in the states of that operating point.
    """
    path = Path(folder, "start.sp")
    voltages = Path(folder, "start.ic")
    voltages.unlink(missing_ok=True)
    lines = elements(header, netlist, vdd, Conversion("start", volts), stimulus)
    # ngspice lowers the case of a control line's file name, even quoted, so the run writes a
    # bare lower-case name in its own folder
    lines += [".control", "set num_threads=1", "op", f"wrnodev {voltages.name}", ".endc", ".end"]
    path.write_text("\n".join(lines) + "\n")
    cpu_s = ngspice(path, Path(folder, "start.log"), "the operating point of the node set", folder)[1]
    try:
        text = voltages.read_text()
    except OSError as error:
        raise BenchError(f"the operating point wrote no node voltages to {voltages}: {error.strerror}") from None
    node_set = Path(folder, "start.nodeset")
    node_set.write_text(node_set_lines(text, voltages))
    return node_set, cpu_s


def node_set_lines(text, source="the node voltages"):
    """The .nodeset lines for the .ic lines that wrnodev writes, refused unless every line is read."""
    lines = []
    for line in text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        found = NODE_VOLTAGE.match(line.strip())
        if not found:
            raise BenchError(f"{source}: {line.strip()!r} is not a node voltage")
        try:
            volts = float(found.group(2))
        except ValueError:
            raise BenchError(f"{source}: {line.strip()!r} is not a number") from None
        if not math.isfinite(volts):
            raise BenchError(f"{source}: {line.strip()!r} is not finite")
        lines.append(f".nodeset v({found.group(1)})={found.group(2)}")
    if not lines:
        raise BenchError(f"{source} holds no node voltage")
    return "\n".join(lines) + "\n"


def simulate(path, log, what):
    """Run one deck in ngspice and return what it printed, refused on any error or on an undefined start."""
    return ngspice(path, log, what)[0]


def ngspice(path, log, what, folder=None):
    """What one ngspice run printed and the CPU seconds of that process alone.

    The process is reaped by os.wait4, whose figures stay its own when other conversions of
    the bench run at the same time. It runs in folder, if given.
    """
    with tempfile.TemporaryFile("w+") as printed:
        try:
            process = subprocess.Popen(["ngspice", "-b", str(path)], stdout=printed, stderr=subprocess.STDOUT,
                                       text=True, cwd=folder)
        except FileNotFoundError:
            raise BenchError("ngspice is not installed") from None
        timer = threading.Timer(TIME_OUT_S, process.kill)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
        printed.seek(0)
        text = printed.read()
    Path(log).write_text(text)
    if process.returncode == -signal.SIGKILL:
        raise BenchError(f"{what}: ngspice ran past {TIME_OUT_S / 60:.0f} minutes; see {log}")
    if process.returncode != 0:
        raise BenchError(f"{what}: ngspice exited with {process.returncode}; see {log}")
    check_printed(text, what, log)
    return text, usage.ru_utime + usage.ru_stime


def check_printed(text, what, log):
    """Refuse what a run printed on an error, an aborted analysis or an undefined start."""
    errors = [line for line in text.split("\n")
              if re.match(r"\s*(Error|ERROR|Fatal)\b", line) and "measure" not in line]
    if errors:
        raise BenchError(f"{what}: ngspice printed {errors[0].strip()!r}; see {log}")
    aborted = re.search(r"^.*simulation\(s\) aborted.*$", text, re.M)
    if aborted:
        raise BenchError(f"{what}: ngspice printed {aborted.group(0).strip()!r}; see {log}")
    if "Transient op finished" in text:
        raise BenchError(f"{what}: the operating point converged only by the transient fallback, "
                         f"so the start is not defined; see {log}")


class Session:
    """One ngspice process in pipe mode that keeps the converter loaded and runs conversions one at a time.

    A bench whose next input depends on the last code, as a bisection does, saves the reading of
    the netlist and the setup of the devices for every conversion after the first. The
    conversions of a session share its CPU time alike.
    """

    def __init__(self, name, vdd, folder, header, netlist, stop_ns, start=None, max_step_ns=MAX_STEP_NS):
        self.vdd, self.stop_ns, self.max_step_ns = vdd, stop_ns, max_step_ns
        self.hierarchical = is_hierarchical(netlist)
        self.log = Path(folder, f"{name}.log")
        self.count = 0
        lines = elements(header, netlist, vdd, Conversion(name, vdd / 2))
        if start is not None:
            lines.append(f'.include "{start}"')
        path = Path(folder, f"{name}.sp")
        path.write_text("\n".join(lines + [".end"]) + "\n")
        self.printed = open(self.log, "w")
        self.lines = queue.Queue()
        try:
            # ngspice's output into a pipe is block-buffered, so stdbuf makes it flush every line
            self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", str(path)], stdin=subprocess.PIPE,
                                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                            cwd=folder)
        except FileNotFoundError:
            self.printed.close()
            raise BenchError("ngspice or stdbuf is not installed") from None
        threading.Thread(target=self.read, daemon=True).start()
        self.send(["set num_threads=1", f"stop when v(done) > {vdd * (1 - SETTLED):.6g}"])

    def read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def send(self, lines):
        try:
            self.process.stdin.write("\n".join(lines) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise BenchError(f"ngspice ended before it took its commands; see {self.log}") from None

    def convert(self, conversion):
        """Run one conversion from the operating point at its own input and read its measures."""
        end = f"{BEGIN} {conversion.label} ended"
        lines = [] if self.count == 0 else ["destroy all"]
        lines += [f"alter vsource dc={conversion.volts:.12g}", f"echo {BEGIN} {conversion.label}"]
        lines += conversion_lines(self.vdd, self.hierarchical, self.stop_ns, max_step_ns=self.max_step_ns)
        self.send(lines + [f"echo {end}"])
        text = []
        deadline = time.monotonic() + TIME_OUT_S
        while True:
            try:
                line = self.lines.get(timeout=max(0.0, deadline - time.monotonic()))
            except queue.Empty:
                self.process.kill()
                raise BenchError(f"{conversion.label}: ngspice ran past {TIME_OUT_S / 60:.0f} minutes; "
                                 f"see {self.log}") from None
            if line is None:
                raise BenchError(f"{conversion.label}: ngspice ended in the conversion; see {self.log}")
            self.printed.write(line)
            if line.rstrip("\n") == end:
                break
            text.append(line)
        self.printed.flush()
        text = "".join(text)
        check_printed(text, conversion.label, self.log)
        conversion.stepped = "gmin stepping" in text
        conversion.values = read_values(text, conversion.label)
        self.count += 1
        return conversion

    def abandon(self):
        """Kill the process after a failed conversion, so that its exit does not hide the failure."""
        self.process.kill()
        self.process.wait()
        self.printed.close()

    def close(self):
        """End the process and return its CPU seconds."""
        try:
            self.send(["quit"])
            self.process.stdin.close()
        except (BenchError, OSError):
            pass
        timer = threading.Timer(TIME_OUT_S, self.process.kill)
        timer.start()
        try:
            _, status, usage = os.wait4(self.process.pid, 0)
        finally:
            timer.cancel()
        for line in iter(self.lines.get, None):
            self.printed.write(line)
        self.printed.close()
        if os.waitstatus_to_exitcode(status) != 0:
            raise BenchError(f"ngspice exited with {os.waitstatus_to_exitcode(status)}; see {self.log}")
        return usage.ru_utime + usage.ru_stime


def within(session, work):
    """What work() returns and the session's CPU seconds, the session killed and the error kept if work fails."""
    try:
        found = work()
    except BaseException:
        session.abandon()
        raise
    return found, session.close()


def in_parallel(work, items):
    """work(item) for every item, up to WORKERS at a time, in the order of items.

    Each call runs its own one-thread ngspice processes. The first error is raised once all
    calls have ended.
    """
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(work, item) for item in items]
        concurrent.futures.wait(futures)
    return [future.result() for future in futures]


def cost(seconds, what):
    """The line that reports the CPU time of a bench's ngspice runs."""
    if not seconds:
        raise BenchError("no run was timed")
    return (f"cost: {len(seconds)} {what}, {sum(seconds):.1f} CPU-s, {sum(seconds) / len(seconds):.2f} CPU-s each, "
            f"{max(seconds):.2f} at most")


def stepping(conversions):
    """The line that counts the conversions whose operating point needed gmin stepping."""
    return f"gmin stepping: {sum(item.stepped for item in conversions)} of {len(conversions)} operating points"


def period_measures(vdd, readings_ns):
    """The measures of a run of whole periods: each rise of DONE, and D[4:0] at each conversion's reading time."""
    half = f"{vdd / 2:.6g}"
    lines = [f"meas tran done_rise{rise} WHEN v(done)={half} RISE={rise}" for rise in range(1, len(readings_ns) + 1)]
    for conversion, ns in enumerate(readings_ns):
        lines += [f"meas tran d{bit}_code{conversion} FIND v(d{bit}) AT={ns:.12g}n" for bit in range(BITS)]
    return lines


def check_done_periods(values, count, start_ns=0.0):
    """Refuse a run unless DONE rose in each of its count whole periods from start_ns, from its first count rises."""
    risen = set()
    for rise in range(1, count + 1):
        name = f"done_rise{rise}"
        if name in values:
            period = math.floor((values[name] * 1e9 - start_ns) / PERIOD_NS)
            if 0 <= period < count:
                risen.add(period)
    missing = [period + 1 for period in range(count) if period not in risen]
    if missing:
        raise BenchError(f"DONE rose in {count - len(missing)} of the {count} periods, "
                         f"not in period {', '.join(map(str, missing))}")


def period_codes(values, inputs_lsb, vdd):
    """(input in LSB, code read, model's code) of every conversion of a run of whole periods.

    The code is None when a bit sits at neither rail.
    """
    found = []
    for conversion, lsb in enumerate(inputs_lsb):
        code = 0
        for bit in range(BITS):
            name = f"d{bit}_code{conversion}"
            if name not in values:
                raise BenchError(f"the run did not read D{bit} after conversion {conversion + 1}")
            level = values[name] / vdd
            if level > 1 - SETTLED:
                code |= 1 << bit
            elif level >= SETTLED:
                code = None
                break
        found.append((lsb, code, model_code(lsb * vdd / 2 ** BITS, vdd)))
    return found


def read_values(text, label):
    values = {}
    for name, number in NUMBER.findall(text):
        try:
            values[name.lower()] = float(number)
        except ValueError:
            raise BenchError(f"{label}: {name} = {number!r} is not a number") from None
    for name in ["end_ns"] + [f"d{bit}_final" for bit in range(BITS)]:
        if name not in values:
            raise BenchError(f"{label}: the run printed no {name}")
    return values


def code_of(conversion, vdd):
    """The code at the end of the run, refused unless every bit sits within 10 % of a rail."""
    code = 0
    for bit in range(BITS):
        level = conversion.values[f"d{bit}_final"] / vdd
        if level > 1 - SETTLED:
            code |= 1 << bit
        elif level >= SETTLED:
            raise BenchError(f"{conversion.label}: D{bit} ends at {level:.3f} VDD, at neither rail")
    return code


def settled_ns(conversion, vdd):
    """When the last output bit came within 10 % of its final rail, in ns from t = 0.

    A bit that never left that band counts from t = 0, since the register's state from the
    operating point may already hold it.
    """
    code = code_of(conversion, vdd)
    times = [0.0]
    for bit in range(BITS):
        key = f"d{bit}_up" if code >> bit & 1 else f"d{bit}_down"
        times.append(conversion.values.get(key, 0.0) * 1e9)
    return max(times)


def figures(conversion, vdd):
    """The code, the register's strobe, the settling of the code and the margins of one conversion, in ns."""
    values = conversion.values
    if "done_rise" not in values:
        raise_late(conversion)
    if "strobe_rise" not in values:
        raise BenchError(f"{conversion.label}: the register's strobe never rose")
    code = code_of(conversion, vdd)
    done = values["done_rise"] * 1e9
    found = {
        "code": code,
        "strobe_ns": values["strobe_rise"] * 1e9,
        "settled_ns": settled_ns(conversion, vdd),
        "done_ns": done,
        "done_margin_ns": clock_rise_ns() - done,
    }
    if code & 1:
        if "d0_input_rise" not in values:
            raise BenchError(f"{conversion.label}: D0 is 1 but the register's input never rose")
        found["d0_setup_ns"] = values["strobe_rise"] * 1e9 - values["d0_input_rise"] * 1e9
    return found


def settling(found, clock_to_output_ns):
    """Fill in t_conv_ns and code_lead_ns of every conversion.

    The register holds a state from the operating point that may equal some bits of the new
    code, so the code counts as settled no earlier than the strobe plus the register's
    clock-to-output time, which is what a change of every bit would take.
    """
    if not clock_to_output_ns > 0:
        raise BenchError(f"the register's clock-to-output time is {clock_to_output_ns}")
    for one in found:
        settled = max(one["settled_ns"], one["strobe_ns"] + clock_to_output_ns)
        one["t_conv_ns"] = settled - sampling_edge_ns()
        one["code_lead_ns"] = one["done_ns"] - settled


def raise_late(conversion):
    end = conversion.values.get("end_ns", float("nan"))
    raise BenchError(f"{conversion.label}: DONE did not rise in the {end:.1f} ns simulated, "
                     f"and CLK rises at {clock_rise_ns():.2f} ns")


def register_timing(folder, header, netlist):
    """The output register's setup time and its clock-to-output time at the rated load, in ns.

    benches/register.sp finds them on ctl_timing: the setup time by bisection on the arrival of
    D4, the clock-to-output time from the strobe to D4 rising through 90 % of VDD with the data
    well ahead of the strobe. A hierarchical netlist holds its own ctl_timing. A flat one holds
    none, so the search runs on signoff's extraction of ctl_timing, which the Makefile writes.
    """
    hierarchical = is_hierarchical(netlist)
    cells = timing_netlist(netlist, hierarchical)
    body = (ROOT / "benches" / "register.sp").read_text().split("\n", 1)[1]
    body = re.sub(r"\bxdut(?:\.\w+)+", lambda found: node(found.group(0), hierarchical), body)
    path = Path(folder, "register.sp")
    path.write_text(f"* output register setup\n.include \"{header}\"\n.include \"{cells}\"\n{body}\n.end\n")
    log = Path(folder, "register.log")
    output = simulate(path, log, "the register's setup search")

    # Refuse an .ic on a node that the netlist lacks, since ngspice only warns and starts from the operating point.
    if "IC on non-existent node" in log.read_text():
        raise BenchError(f"the register's setup search set the start of a node that {cells} lacks; see {log}")
    return tuple(read_one(output, name, folder) for name in ("setup_ns", "clock_to_output_ns"))


def timing_netlist(netlist, hierarchical):
    """The netlist that holds the ctl_timing for the register's setup search."""
    if hierarchical:
        return netlist
    path = EXTRACTED_TIMING
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"{netlist} is flat, so the setup search takes ctl_timing from {path}: {error.strerror}; "
                         f"make {TIMING_TARGET} writes it") from None
    if not re.search(r"(?im)^\.subckt\s+ctl_timing\b", text):
        raise BenchError(f"{path} holds no subcircuit ctl_timing; make {TIMING_TARGET} writes it again")
    return path


def read_one(text, name, folder):
    found = re.findall(rf"(?m)^{name}\s+=\s+(\S+)\s*$", text)
    if len(found) != 1:
        raise BenchError(f"the register's search printed {len(found)} {name} lines; see {folder}/register.log")
    try:
        return float(found[0])
    except ValueError:
        raise BenchError(f"{name} = {found[0]!r} is not a number") from None


def environment():
    wanted = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in wanted if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    return os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
