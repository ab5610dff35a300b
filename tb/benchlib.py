# Bench runner and trim searches
import os
import re
import resource
import selectors
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

import measure

ROOT = Path(__file__).resolve().parent.parent
TARGET_HZ = 20e6
BACKOFF = 10
OPTIONS = ".option method=gear reltol={reltol:g} abstol=1e-10 vntol=1e-5 gmin=1e-12"
# A singular-matrix warning is left out: ngspice prints it during gmin stepping on the
# extracted core's resistor segments and then converges, and a run that does not converge
# ends in one of these messages.
FAILURE = re.compile(r"(simulation\(s\) aborted|Timestep too small|Error:|error on line|"
                     r"Unable to find|could not find|no convergence|mismatched XSPICE|"
                     r"unrecognized parameter)", re.I)


class BenchError(RuntimeError):
    pass


def logic_localparams(text, names):
    """Values of the logic's integer localparams, one line each."""
    values = {}
    for name in names:
        mentions = [line for line in text.splitlines()
                    if re.search(rf"\blocalparam\b.*\b{name}\b", line)]
        if not mentions:
            raise BenchError(f"no localparam {name} in the logic")
        if len(mentions) > 1:
            raise BenchError(f"localparam {name} is defined {len(mentions)} times")
        match = re.fullmatch(rf"\s*localparam\s+int\s+{name}\s*=\s*(\d+)\s*;\s*(//.*)?",
                             mentions[0])
        if not match:
            raise BenchError(f"cannot read localparam {name}: {mentions[0].strip()!r}")
        values[name] = int(match.group(1))
    return values


# the Q code at which the logic counts every frequency bit, under the strong clamp
RTL = ROOT / "rtl" / "eggwake_cal.sv"
COUNT_Q = logic_localparams(RTL.read_text(), ["COUNT_Q"])["COUNT_Q"]


# d_cosim's Icarus shim reports a step that ngspice rejects after the logic has moved on.
# A reversal far below a limiter half-period cannot reorder the logic's events, so reversals
# up to COSIM_REVERSAL are reported and taken out of the failure check; longer ones fail.
COSIM_REVERSAL = 100e-12
REVERSAL = re.compile(r"^Error: time reversal \(([-+.\deE]+)->([-+.\deE]+)\) in Icarus Shim VPI!$", re.M)


def cosim_checked(log, tag):
    """The log without d_cosim's time reversals that are too short to matter."""
    steps = [float(a) - float(b) for a, b in REVERSAL.findall(log)]
    if not steps:
        return log
    if max(steps) > COSIM_REVERSAL:
        return log
    progress(f"{tag}: d_cosim reported {len(steps)} time reversal(s) of at most "
             f"{max(steps) * 1e12:.1f} ps, each under {COSIM_REVERSAL * 1e12:g} ps")
    return REVERSAL.sub("", log)


def progress(text):
    print(f"# {text}", flush=True)


class Run:
    """One corner and sample, as the sign-off tool describes it in the environment."""

    def __init__(self):
        try:
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.vddd = float(os.environ["SIGNOFF_VDDD"])
            self.corner = os.environ["SIGNOFF_CORNER"]
        except KeyError as missing:
            raise BenchError(f"the sign-off environment lacks {missing}") from None
        self.seed = int(os.environ.get("SIGNOFF_SEED") or 1)
        self.folder.mkdir(parents=True, exist_ok=True)

    def preamble(self, channel=False, reltol=1e-4):
        # The whole channel's operating point at slow fails every stepping method without a
        # shunt, and the slice's transient at slow stops on the rail's reference node at an
        # input breakpoint; 1 Tohm a node leaks 1 pA a volt, far below any bias current here.
        lines = [f".include {self.header}", f".include {self.netlist}", OPTIONS.format(reltol=reltol),
                 ".option rshunt=1e12"]
        if channel:
            lines.append(f".include {ROOT}/cir/eggwake_channel.sp")
        return "\n".join(lines)

    def ngspice(self, tag, deck):
        # quit the .ac sessions first, so that a long transient does not hold their memory
        close_sessions()
        path = self.folder / f"{tag}.sp"
        path.write_text(deck)
        result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder,
                                capture_output=True, text=True)
        log = result.stdout + result.stderr
        (self.folder / f"{tag}.log").write_text(log)
        bad = FAILURE.search(cosim_checked(log, tag))
        if result.returncode != 0 or bad:
            reason = bad.group(0) if bad else f"exit {result.returncode}"
            raise BenchError(f"ngspice run {tag} failed ({reason}); see {self.folder / (tag + '.log')}")
        return log


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def bits(code):
    if not 0 <= code <= 127:
        raise BenchError(f"code {code} outside 0 to 127")
    return [(code >> k) & 1 for k in range(7)]


def code_sources(prefix, code, vdd):
    """Static DAC inputs at vdd level, each through 1 kohm like a level shifter's output."""
    lines = []
    for k, bit in enumerate(bits(code)):
        lines.append(f"V{prefix}{k} {prefix}s{k} 0 {vdd * bit:g}")
        lines.append(f"R{prefix}{k} {prefix}s{k} {prefix}{k} 1k")
        lines.append(f"V{prefix}b{k} {prefix}sb{k} 0 {vdd * (1 - bit):g}")
        lines.append(f"R{prefix}b{k} {prefix}sb{k} {prefix}b{k} 1k")
    return "\n".join(lines)


def code_sequence_sources(prefix, codes, times, vdd, edge=2e-9):
    """DAC inputs through 1 kohm that step through the codes at the given times."""
    lines = []
    for k in range(7):
        levels = [bits(code)[k] for code in codes]
        for name, node, invert in ((f"V{prefix}{k}", f"{prefix}s{k}", False),
                                   (f"V{prefix}b{k}", f"{prefix}sb{k}", True)):
            values = [1 - level if invert else level for level in levels]
            points = [f"0 {vdd * values[0]:g}"]
            for at, old, new in zip(times, values, values[1:]):
                points.append(f"{at:g} {vdd * old:g} {at + edge:g} {vdd * new:g}")
            lines.append(f"{name} {node} 0 pwl({' '.join(points)})")
        lines.append(f"R{prefix}{k} {prefix}s{k} {prefix}{k} 1k")
        lines.append(f"R{prefix}b{k} {prefix}sb{k} {prefix}b{k} 1k")
    return "\n".join(lines)


def code_step_sources(prefix, before, after, at, vdd, edge=2e-9):
    """DAC inputs that change from one code to another at a given time."""
    return code_sequence_sources(prefix, [before, after], [at], vdd, edge)


def code_alters(prefix, code, vdd):
    lines = []
    for k, bit in enumerate(bits(code)):
        lines.append(f"alter V{prefix}{k} dc = {vdd * bit:g}")
        lines.append(f"alter V{prefix}b{k} dc = {vdd * (1 - bit):g}")
    return "\n".join(lines)


def dac_pins(prefix):
    ports = " ".join(f"{prefix}{k}" for k in range(7))
    complements = " ".join(f"{prefix}b{k}" for k in range(7))
    return f"{ports} {complements}"


# the filter's own blocks: bias, rail, both DACs and the core
FILTER_BLOCKS = """Xbias ib_dacf ib_dacq ib_gain ib_det ib_slc ib_ref ib_amp ib_clamp vdd 0 bias_gen
Xrail vddf vmid vclamp ib_ref ib_amp vdd 0 filter_rail
Xdacf {fpins} vgn_f vgp_f ib_dacf vmid vddf 0 code_dac
Xdacq {qpins} vgn_q vgp_q vgn_f ib_dacq vmid vddf vdd 0 q_dac
Xcore inp inn outp outn vgn_f vgp_f vgn_q vgp_q vclamp ib_clamp clamp_on vddf 0 bpf_core
"""

# filter slice: bias, rail, both DACs, core, and the gain stage as its load
SLICE = """
Vdd vdd 0 {vdd}
""" + FILTER_BLOCKS + """* clamp switch, driven as level_up drives it
Rclampon clampon_src clamp_on 1k
Xgain outp outn gp gn ib_gain vdd 0 gain_stage
XMdet ib_det ib_det 0 0 sg13_hv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMslc ib_slc ib_slc 0 0 sg13_hv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u
* mixer output impedance
Rsp srcp inp 1k
Rsn srcn inn 1k
{nodesets}
"""


def nodesets(prefix=""):
    """First guesses for the rail and the core, for instances under prefix."""
    # The operating point at slow takes minutes or fails without a first guess for the rail.
    # Far above the Q threshold the core also has latched operating points, one side of each
    # node near a rail, and ngspice can land on one; the guess holds it to the balanced point
    # that the .ac poles are read at.
    return "\n".join([
        f".nodeset v({prefix}vddf)=2.4 v({prefix}xrail.gate)=1.9",
        f".nodeset v({prefix}xcore.n1p)=1.15 v({prefix}xcore.n1n)=1.15 v({prefix}outp)=1.15 "
        f"v({prefix}outn)=1.15"])


def clamp_source(level=0.0):
    return f"Vclampon clampon_src 0 {level:g}"


def clamp_step_source(vdd, at, edge=2e-9):
    """Strong clamp from the start, released at the given time."""
    return f"Vclampon clampon_src 0 pwl(0 {vdd:g} {at:g} {vdd:g} {at + edge:g} 0)"


def slice_deck(run, f_code, q_code, stimulus, control, q_sources=None, clamp=None):
    """The slice at fixed codes; the clamp is in its receive strength unless a source is given."""
    body = SLICE.format(vdd=run.vdd, fpins=dac_pins("f"), qpins=dac_pins("q"),
                       nodesets=nodesets())
    return "\n".join([
        "* filter slice", run.preamble(), body,
        code_sources("f", f_code, run.vdd), q_sources or code_sources("q", q_code, run.vdd),
        clamp or clamp_source(), stimulus, ".control", "set num_threads=1", control, ".endc",
        ".end", ""])


AC_STIMULUS = "Vsp srcp 0 dc 0 ac 0.5\nVsn srcn 0 dc 0 ac -0.5"

# ngspice sessions in pipe mode
NGSPICE = "ngspice"
SESSION_TIMEOUT = 1800
SESSION_LINES = 20000
SESSION_RUNS = 2000


# Each .ac of a session starts its operating point from one solution of the slice, the deck's
# own at its codes, given whole as .nodeset. From there ngspice's direct Newton converges in
# about 17 iterations, where gmin stepping from the deck's four guesses took 420 to 700 (4040
# equations, tt). Newton stops within reltol of the solution, which at 1e-4 left node
# voltages up to 75 uV apart between the two starts and .ac magnitudes up to 0.3% apart near
# the Q threshold; at reltol 1e-6 and vntol 1e-8 both starts gave the same point within 8 nV
# and the .ac within 4e-7, and 6e-7 from the gmin-stepping runs at the bench's own tolerance
# (F 24 Q 40 and F 64 Q 32 at tt, hand runs of 2026-12-26). An .ac run's tolerance serves
# its operating point alone.
START_OPTIONS = ".option reltol=1e-6 vntol=1e-8"
NODE = re.compile(r"^\s*\d+\s+(v\((?P<name>[^)#]+)\))\s+voltage\s*$")


def start_deck(deck, raw):
    """The deck with its guesses replaced by the whole solution written in raw."""
    text = raw.read_text() if raw.exists() else ""
    head, _, values = text.partition("\nValues:\n")
    numbers = values.split()
    if not head or not numbers:
        raise BenchError(f"{raw.name} holds no operating point")
    # an ascii raw file of one point: the point's index, then one value a variable
    variables = [line for line in head.split("\nVariables:\n", 1)[-1].splitlines() if line.strip()]
    if len(numbers) != len(variables) + 1:
        raise BenchError(f"{raw.name} holds {len(numbers) - 1} values for {len(variables)} variables")
    guesses = [f".nodeset v({match['name']})={float(value):.12g}"
               for line, value in zip(variables, numbers[1:]) if (match := NODE.match(line))]
    if not guesses:
        raise BenchError(f"{raw.name} names no node")
    kept = [line for line in deck.splitlines() if not line.lower().startswith((".nodeset", ".option noopiter"))]
    at = kept.index(".control")
    return "\n".join(kept[:at] + [START_OPTIONS] + guesses + kept[at:]) + "\n"


class AcSession:
    """One ngspice process that parses the slice once and then runs .ac at any codes.

    Every .ac starts its operating point from the same solution, whatever ran before it, so a
    response is kept and reused.
    """

    def __init__(self, run, tag, deck, key=None):
        self.folder, self.tag, self.vdd, self.key = run.folder, tag, run.vdd, key
        self.runs, self.batches, self.responses = 0, 0, {}
        self.log_path = self.folder / f"{tag}.log"
        self.log = self.log_path.open("w")
        # the deck's own operating point at its codes, by its own method and options
        self.start(f"{tag}_op", deck)
        raw = self.folder / f"{tag}_op.raw"
        raw.unlink(missing_ok=True)
        self.batch(["set filetype=ascii", "op", f"write {raw.name}", "destroy all"])
        self.quit()
        # then every .ac from that point
        self.start(tag, start_deck(deck, raw))

    def start(self, name, deck):
        """An ngspice process that has read the deck and run its .control section."""
        self.pending = b""
        (self.folder / f"{name}.sp").write_text(deck)
        self.log.write(f"* {name}.sp\n")
        self.process = subprocess.Popen([NGSPICE, "-p", f"{name}.sp"], cwd=self.folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT)
        self.batch([])

    def fail(self, reason):
        self.process.kill()
        self.process.wait()
        self.log.close()
        _SESSIONS.pop(self.key, None)
        raise BenchError(f"ngspice session {self.tag} failed ({reason}); see {self.log_path}")

    def read_until(self, marker):
        """Output lines up to the marker, each logged as it comes."""
        deadline = time.monotonic() + SESSION_TIMEOUT
        count = 0
        lines = []
        with selectors.DefaultSelector() as selector:
            selector.register(self.process.stdout, selectors.EVENT_READ)
            while True:
                while b"\n" in self.pending:
                    raw, self.pending = self.pending.split(b"\n", 1)
                    line = raw.decode(errors="replace")
                    if line.strip() == marker:
                        return "".join(lines)
                    self.log.write(line + "\n")
                    lines.append(line + "\n")
                    count += 1
                    if count > SESSION_LINES:
                        self.fail(f"more than {SESSION_LINES} lines for one batch")
                left = deadline - time.monotonic()
                if left <= 0 or not selector.select(left):
                    self.fail(f"no answer within {SESSION_TIMEOUT} s")
                chunk = os.read(self.process.stdout.fileno(), 65536)
                if not chunk:
                    self.fail(f"ngspice exited with {self.process.wait()}")
                self.pending += chunk

    def batch(self, commands):
        """Send commands and return their output, which must show no failure."""
        self.batches += 1
        marker = f"end of batch {self.batches}"
        try:
            self.process.stdin.write(("\n".join(commands + [f"echo {marker}"]) + "\n").encode())
            self.process.stdin.flush()
        except BrokenPipeError:
            self.fail(f"ngspice exited with {self.process.wait()}")
        output = self.read_until(marker)
        self.log.flush()
        bad = FAILURE.search(output)
        if bad:
            self.fail(bad.group(0))
        return output

    def response(self, f_code, q_code, tag, f_low, f_high, points, scale):
        """Differential response (freq, real, imaginary) at one pair of codes."""
        key = (f_code, q_code, f_low, f_high, points, scale)
        if key in self.responses:
            return self.responses[key]
        if self.runs >= SESSION_RUNS:
            self.fail(f"more than {SESSION_RUNS} .ac runs")
        name = f"{self.tag}_{self.runs}.txt"
        path = self.folder / name
        path.unlink(missing_ok=True)
        self.log.write(f"* {tag}: F code {f_code}, Q code {q_code} into {name}\n")
        self.runs += 1
        self.batch([code_alters("f", f_code, self.vdd), code_alters("q", q_code, self.vdd),
                    f"ac {scale} {points} {f_low:g} {f_high:g}", "let h = v(outp) - v(outn)",
                    f"wrdata {name} h", "destroy all"])
        if not path.exists():
            self.fail(f"{name} was not written")
        data = np.loadtxt(path)
        if data.ndim != 2 or data.shape[1] < 3 or scale == "lin" and data.shape[0] != points:
            raise BenchError(f"{name} is not an ac record")
        self.responses[key] = (data[:, 0], data[:, 1], data[:, 2])
        return self.responses[key]

    def quit(self):
        """Quit ngspice and check its last words."""
        try:
            rest, _ = self.process.communicate(b"quit\n", timeout=SESSION_TIMEOUT)
        except subprocess.TimeoutExpired:
            self.fail(f"no exit within {SESSION_TIMEOUT} s of quit")
        text = (self.pending + rest).decode(errors="replace")
        self.log.write(text)
        bad = FAILURE.search(text)
        if self.process.returncode != 0 or bad:
            reason = bad.group(0) if bad else f"exit {self.process.returncode}"
            self.log.close()
            _SESSIONS.pop(self.key, None)
            raise BenchError(f"ngspice session {self.tag} failed ({reason}); see {self.log_path}")

    def close(self):
        self.quit()
        self.log.close()
        _SESSIONS.pop(self.key, None)


_SESSIONS = {}
_OPENED = {}


def ac_session(run, clamp=None, options=None):
    """The open session for the slice with this clamp source and these options, or a new one."""
    deck = slice_deck(run, 0, 0, AC_STIMULUS, "", clamp=clamp)
    if options:
        deck = deck.replace(".control", f".option {options}\n.control", 1)
    key = (str(run.folder), deck)
    if key not in _SESSIONS:
        count = _OPENED.get(key[0], 0)
        _OPENED[key[0]] = count + 1
        tag = "slice_ac" if count == 0 else f"slice_ac_{count + 1}"
        _SESSIONS[key] = AcSession(run, tag, deck, key)
    return _SESSIONS[key]


def close_sessions():
    """Quit every open session; the first failure is raised after all have ended."""
    failure = None
    for session in list(_SESSIONS.values()):
        try:
            session.close()
        except BenchError as error:
            failure = failure or error
    if failure:
        raise failure


def kill_sessions():
    for session in list(_SESSIONS.values()):
        session.process.kill()
        session.process.wait()
        session.log.close()
    _SESSIONS.clear()


def ac_runs():
    """.ac runs made so far in every open session."""
    return sum(session.runs for session in _SESSIONS.values())


def ac_responses(run, tag, codes, f_low=5e6, f_high=50e6, points=1800, clamp=None, scale="lin"):
    """Differential response of the filter at each (f_code, q_code)."""
    session = ac_session(run, clamp)
    return [session.response(f_code, q_code, tag, f_low, f_high, points, scale)
            for f_code, q_code in codes]


def peak_or_none(response):
    freq, real, imaginary = response
    try:
        return measure.ac_peak(freq, np.hypot(real, imaginary))
    except measure.MeasureError:
        return None


def peaks(run, tag, codes, **sweep):
    return [peak_or_none(response) for response in ac_responses(run, tag, codes, **sweep)]


def unstable(run, tag, codes, **sweep):
    return [measure.pole_unstable(*response) for response in ac_responses(run, tag, codes, **sweep)]


# Searches over codes
#
# A search runs .ac only at the codes it needs and returns what the search over every code of
# its list would return, provided that the measured value is monotonic in the code over the
# whole list. It checks that assumption on every code that it does run and falls back to the
# whole list, or fails, where a code contradicts it. A code that it skips cannot be checked:
# a skipped code whose value breaks the order, or (in the F and Q searches) one with no peak,
# would have changed the whole list's answer or made it fail.


class Unordered(Exception):
    pass


def lower_bound(count, key, target, start=0):
    """First index whose key reaches the target, count if none does, for keys that never fall.

    The search gallops out from start, doubling its step, and then halves the bracket.
    """
    start = min(max(start, 0), count - 1)
    if key(start) >= target:
        high, step = start, 1
        while True:
            low = high - step
            if low <= 0:
                if key(0) >= target:
                    return 0
                low = 0
                break
            if key(low) < target:
                break
            high, step = low, 2 * step
    else:
        low, step = start, 1
        while True:
            high = low + step
            if high >= count - 1:
                if key(count - 1) < target:
                    return count
                high = count - 1
                break
            if key(high) >= target:
                break
            low, step = high, 2 * step
    while high - low > 1:
        middle = (low + high) // 2
        if key(middle) >= target:
            high = middle
        else:
            low = middle
    return high


class Ordered:
    """Keys of the evaluated indices, checked to rise with the index as each one comes in."""

    def __init__(self, evaluate, strict):
        self.evaluate, self.strict, self.keys = evaluate, strict, {}

    def __call__(self, index):
        if index not in self.keys:
            key = self.evaluate(index)
            self.keys[index] = key
            ordered = [self.keys[k] for k in sorted(self.keys)]
            for low, high in zip(ordered, ordered[1:]):
                if low > high or self.strict and low == high and low != np.inf:
                    raise Unordered
        return self.keys[index]


def first_flagged(count, flagged, start=0):
    """Lowest index whose flag is set, where the flags change once along the list; None if none is."""
    try:
        found = lower_bound(count, Ordered(lambda index: int(bool(flagged(index))), False), 1, start)
    except Unordered:
        raise measure.MeasureError("stability flags do not change once with the code") from None
    return None if found == count else found


def nearest_index(count, value, target, start=0, rising=None):
    """Index whose value lies nearest the target, lower index on a tie; None if none has a value.

    Values must rise or fall strictly along the list. With rising=None the direction is read
    from start and its neighbour, and a missing value (None) or one out of order makes every
    index be evaluated and compared. With rising=True a missing value stands for one above
    every other, so missing values may only follow the others; one out of order raises
    Unordered.
    """
    values = {}

    def value_at(index):
        if index not in values:
            values[index] = value(index)
        return values[index]

    def every_index():
        every = [value_at(index) for index in range(count)]
        if all(v is None for v in every):
            return None
        return measure.nearest_code(list(range(count)), every, target)

    start = min(max(start, 0), count - 1)
    if rising is None:
        if count < 2:
            return every_index()
        neighbour = start + 1 if start + 1 < count else start - 1
        first, second = value_at(start), value_at(neighbour)
        if first is None or second is None or first == second:
            return every_index()
        sign = 1 if (second - first) * (neighbour - start) > 0 else -1
    else:
        sign = 1

    def key(index):
        found = value_at(index)
        if found is None:
            if rising is None:
                raise Unordered
            return np.inf
        return sign * found

    try:
        found = lower_bound(count, Ordered(key, True), sign * target, start)
    except Unordered:
        if rising is None:
            return every_index()
        raise
    scored = [(abs(values[index] - target), index) for index in (found - 1, found)
              if 0 <= index < count and values.get(index) is not None]
    return min(scored)[1] if scored else None


# The Q threshold lies between codes 19 and 48 at every corner and mismatch seed run so far,
# so its coarse search starts at 40.
Q_THRESHOLD_START = 40


def nearest_f_code(run, q_code, candidates, tag):
    """Candidate F code whose .ac peak lies nearest 20 MHz, and that peak (f0, Q, gain).

    The peak moves monotonically with the F code, in either direction, at every Q code.
    """
    found = {}

    def frequency(index):
        found[index] = peak_or_none(ac_responses(run, tag, [(candidates[index], q_code)])[0])
        return found[index][0] if found[index] else None

    best = nearest_index(len(candidates), frequency, TARGET_HZ, start=len(candidates) // 2)
    if best is None:
        raise measure.MeasureError("no code has a frequency")
    return candidates[best], found[best]


def q_threshold(run, f_code, tag, above=None, clamp=None):
    """Lowest Q code whose .ac poles lie in the right half-plane, as the Q descent finds it.

    A core that does not oscillate at q_code 127 fails, unless the caller gives a value to
    stand for "above the range". The poles must move right once as the code rises, as
    measure.first_unstable requires of the whole list.
    """
    def flagged(codes, index):
        return unstable(run, tag, [(f_code, codes[index])], clamp=clamp)[0]

    coarse_codes = list(range(0, 128, 8)) + [127]
    first = first_flagged(len(coarse_codes), lambda index: flagged(coarse_codes, index),
                          start=coarse_codes.index(Q_THRESHOLD_START))
    if first is None:
        if above is not None:
            return above
        raise BenchError(f"the core does not oscillate at q_code 127 with F code {f_code}")
    if first == 0:
        return 0
    fine_codes = list(range(coarse_codes[first - 1] + 1, coarse_codes[first] + 1))
    return fine_codes[first_flagged(len(fine_codes), lambda index: flagged(fine_codes, index),
                                    start=len(fine_codes) // 2)]


def trim(run, backoff=BACKOFF):
    """F code nearest 20 MHz and the backed-off Q code, found by .ac as the logic would."""
    runs = ac_runs()
    progress("trim: coarse F search")
    coarse, _ = nearest_f_code(run, 0, list(range(0, 128, 8)), "trim_f_coarse")
    fine_codes = list(range(max(0, coarse - 8), min(127, coarse + 8) + 1, 2))
    f_code, _ = nearest_f_code(run, 0, fine_codes, "trim_f_fine")
    progress(f"trim: Q threshold at F code {f_code}")
    threshold = q_threshold(run, f_code, "trim_q")
    q_code = threshold - (backoff + 1)
    if q_code < 0:
        raise BenchError(f"threshold {threshold} lies below the back-off")
    progress(f"trim: F refine at Q code {q_code}")
    near = list(range(max(0, f_code - 3), min(127, f_code + 3) + 1))
    f_code, (f0, q, gain) = nearest_f_code(run, q_code, near, "trim_f_final")
    progress(f"trim: f_code {f_code}, q threshold {threshold}, q_code {q_code}, "
             f"f0 {f0 / 1e6:.3f} MHz, Q {q:.1f}")
    progress(f"trim: {ac_runs() - runs} .ac runs")
    return dict(f_code=f_code, q_code=q_code, threshold=threshold, f0=f0, q=q, gain=gain)


def figure(name, value):
    if not np.isfinite(value):
        raise BenchError(f"figure {name} is not a number")
    print(f"{name} = {value:.6g}", flush=True)


def main(body):
    """Run a bench body and print its CPU time; any failure exits non-zero."""
    try:
        run = Run()
        body(run)
        close_sessions()
    except (BenchError, measure.MeasureError, OSError) as error:
        print(f"bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
    finally:
        kill_sessions()
    figure("cpu_s", cpu_seconds())


# Q search at a fixed F code
Q_TARGET = 20
Q_WINDOW = 6
Q_SEARCHES = 6


def ac_q(run, tag, f_code, q_codes):
    """.ac peak (f0, Q, gain) at each Q code; None where the poles lie in the right half-plane."""
    found = []
    for freq, real, imaginary in ac_responses(run, tag, [(f_code, q) for q in q_codes]):
        try:
            if measure.pole_unstable(freq, real, imaginary):
                found.append(None)
            else:
                found.append(measure.ac_peak(freq, np.hypot(real, imaginary)))
        except measure.MeasureError:
            found.append(None)
    return found


def window_nearest(run, f_code, codes, start, target, tag):
    """Index of the window's code whose .ac Q lies nearest the target, and the peaks found.

    Below the threshold Q rises with the code, and from the threshold up no code has a stable
    peak. A window whose codes contradict that is run whole, as the search over every code.
    """
    found = {}

    def q_of(index):
        found[index] = ac_q(run, tag, f_code, [codes[index]])[0]
        return found[index][1] if found[index] else None

    try:
        return nearest_index(len(codes), q_of, target, start=start, rising=True), found
    except Unordered:
        found = dict(enumerate(ac_q(run, tag, f_code, codes)))
        if not any(found.values()):
            return None, found
        best = measure.nearest_code(codes, [found[k][1] if found[k] else None
                                            for k in range(len(codes))], target)
        return codes.index(best), found


def q_code_near(run, f_code, start, target, tag):
    """Q code whose .ac Q lies nearest the target, searched in windows moving from start."""
    low, high = max(0, start - Q_WINDOW), min(127, start + Q_WINDOW)
    for attempt in range(Q_SEARCHES):
        codes = list(range(low, high + 1))
        best, found = window_nearest(run, f_code, codes, min(max(start, low), high) - low, target,
                                     f"{tag}_{attempt}")
        if best is None:
            if low == 0:
                raise BenchError(f"no stable Q code from 0 to {high} at F code {f_code}")
            low, high = max(0, low - 2 * Q_WINDOW - 1), low - 1
            continue
        q = found[best][1]

        # move the window while the nearest code sits on an edge that the target lies beyond
        if codes[best] == low and q > target and low > 0:
            low, high = max(0, low - 2 * Q_WINDOW - 1), low - 1
        elif codes[best] == high and q < target and high < 127:
            low, high = high + 1, min(127, high + 2 * Q_WINDOW + 1)
        else:
            return codes[best], found[best]
    raise BenchError(f"no Q code near Q {target} after {Q_SEARCHES} windows at F code {f_code}")


def trim_q(run, target=Q_TARGET):
    """Trim as the logic does, then the Q code whose .ac Q lies nearest the target."""
    found = trim(run)
    progress(f"Q search: code nearest Q {target} at F code {found['f_code']}")
    q_code, (f0, q, gain) = q_code_near(run, found["f_code"], found["q_code"], target, "q_near")
    progress(f"Q search: q_code {q_code}, Q {q:.2f}, f0 {f0 / 1e6:.3f} MHz, gain {gain:.2f}")
    return dict(found, q_code=q_code, f0=f0, q=q, gain=gain)


# transient THD at f0, the filter driven through the mixer impedance
THD_LIMIT = 0.01
THD_CYCLES = 20
SETTLE_TAUS = 10
# 35 mV rms and four 3 dB steps, a step or two under the 1% level at every corner (243 to
# 355 mV rms), so a search takes three or four runs
THD_START_RMS = 35e-3 * 10 ** (4 * 3 / 20)
THD_STEP_DB = 3
THD_RUNS = 12
TRAN_STEP = 0.5e-9


def settling_time(found, taus=SETTLE_TAUS):
    return taus * found["q"] / (np.pi * found["f0"])


def sine_sources(amplitude, frequency):
    """Differential sine of the given peak amplitude, half on each side."""
    half = amplitude / 2
    return "\n".join([f"Vsp srcp 0 sin(0 {half:g} {frequency:g})",
                      f"Vsn srcn 0 sin(0 {-half:g} {frequency:g})"])


def thd_point(run, found, amplitude, tag):
    """THD and fundamental rms of the differential output after the settling time."""
    f0 = found["f0"]
    settle = settling_time(found)
    stop = settle + THD_CYCLES / f0
    control = "\n".join([
        "save outp outn",
        f"tran {TRAN_STEP:g} {stop:g} {settle - 2 / f0:g} {TRAN_STEP:g}",
        "let out = v(outp) - v(outn)",
        f"wrdata {tag}.txt out"])
    run.ngspice(tag, slice_deck(run, found["f_code"], found["q_code"],
                                sine_sources(amplitude, f0), control))
    data = np.loadtxt(run.folder / f"{tag}.txt")
    if data.ndim != 2 or data.shape[1] < 2:
        raise BenchError(f"{tag}.txt is not a transient record")
    t, out = data[:, 0], data[:, 1]
    distortion = measure.thd(t, out, f0, cycles=THD_CYCLES)
    rms = measure.tone_amplitude(t, out, f0, cycles=THD_CYCLES) / np.sqrt(2)
    return distortion, rms


def thd_search(run, found, tag="thd"):
    """Input amplitude and output rms at 1% THD, on a 3 dB grid of output levels.

    The grid starts at THD_START_RMS of small-signal output and rises until THD passes 1%,
    or falls first if the start is already above it.
    """
    points = {}
    step = 10 ** (THD_STEP_DB / 20)
    index, direction = 0, 1
    for _ in range(THD_RUNS):
        amplitude = np.sqrt(2) * THD_START_RMS * step ** index / found["gain"]
        distortion, rms = thd_point(run, found, amplitude, f"{tag}_{len(points)}")
        points[index] = (amplitude, rms, distortion)
        progress(f"thd: {amplitude * 1e3:.2f} mV peak in, {rms * 1e3:.2f} mV rms out, "
                 f"THD {distortion * 100:.3f}%")
        if index == 0 and distortion >= THD_LIMIT:
            direction = -1
        if direction > 0 and distortion >= THD_LIMIT or direction < 0 and distortion < THD_LIMIT:
            break
        index += direction
    else:
        raise BenchError(f"1% THD not bracketed in {THD_RUNS} runs from "
                         f"{THD_START_RMS * 1e3:g} mV rms in {THD_STEP_DB:g} dB steps")
    ordered = [points[k] for k in sorted(points)]
    amplitudes, outputs, distortions = (np.array(column) for column in zip(*ordered))
    return dict(amplitudes=amplitudes, outputs=outputs, distortions=distortions,
                in_limit=measure.level_at_limit(amplitudes, distortions, THD_LIMIT),
                out_limit=measure.level_at_limit(outputs, distortions, THD_LIMIT))
