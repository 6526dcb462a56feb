# ==============================================================================
# runs.py    ngspice runs shared by the command benches
# ==============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import measure  # noqa: E402

TARGET_NC = 3.0 * 1.005   # aimed 0.5 % high at 27 C, so the drift to 0 C and 70 C splits evenly
UNTRIMMED = 8             # first code above the centre of the trim range
SEQUENCER = "build/rtl/sequencer_cosim.vvp"
COSIM_FAILURE = "Unable to open input file"
PULSE = (12e-6, 22e-6)    # command window of a single pulse
WINDOW = (11e-6, 26e-6)   # charge integration window

# One thread a run, because signoff already runs benches side by side. KLU
# gave the +120 nC balance the same figures in 15 % less time; a body that
# needs another solver names it after this line (.noise takes sparse).
SOLVER = ".options klu\n.control\nset num_threads=1\n.endc\n"


# ------------------------------------------------------------------------------
# Corner and deck
# ------------------------------------------------------------------------------

def folder():
    return Path(os.environ["SIGNOFF_DIR"])


def corner():
    """(vdd, temp, vdl) of the run."""
    return tuple(float(os.environ[name]) for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_VDL"))


def conditions(vdd, temp, vdl):
    return f".param vdd={vdd} vdl={vdl}\n.temp {temp}"


def here():
    vdd, temp, vdl = corner()
    return conditions(vdd, temp, vdl)


def source(relative):
    """A bench include with its own includes dropped and $ROOT resolved.

    signoff inlines includes and supplies kit cells for plain decks only, so a
    command deck takes the macro from its absolute path and the kit buffers
    from $SIGNOFF_NETLIST."""
    text = (ROOT / relative).read_text()
    lines = [line for line in text.splitlines() if not line.lower().startswith(".include")]

    # ngspice lowercases the d_cosim path, so the sequencer is copied into the
    # run folder by simulate and named there in lower case.
    text = "\n".join(lines).replace(f"$ROOT/{SEQUENCER}", Path(SEQUENCER).name)
    return text.replace("$ROOT", str(ROOT)) + "\n"


def whole_circuit(pair_state=None):
    """The macro, the sequencer in d_cosim and the electrode pair.

    The pair is charged as whole_circuit.inc charges it, unless pair_state
    gives .ic lines of its own."""
    return (f'.include "{ROOT}/spice/perigee_analog.spice"\n'
            + source("benches/include/sequencer_cosim.inc")
            + source("benches/include/pins.inc")
            + source("benches/include/macro_pair.inc")
            + source("benches/include/pair.inc")
            + (pair_state or source("benches/include/whole_circuit.inc")))


def pwl_values(points):
    """(time, value) points as the value list of a PWL source."""
    return " ".join(f"{time:.9g} {value:.6g}" for time, value in points)


def staircase(levels, first_edge, period, change, ramp):
    """(trial voltages, PWL points) of alternating +v and -v trials after one priming -v trial.

    Every trial thus starts from the opposite decision of the comparator it
    tests. Trial k is strobed at first_edge + k periods, and the stimulus
    moves to it change after the strobe before, within ramp."""
    trials = [-levels[-1]] + [value for level in levels for value in (level, -level)]
    points = [(0.0, trials[0])]
    for k in range(1, len(trials)):
        start = first_edge + period * (k - 1) + change
        points += [(start, trials[k - 1]), (start + ramp, trials[k])]
    return trials, points


def stepped_thresholds(tag, circuit, source, nodes, vdl, where, levels, timing):
    """(upper, lower) threshold in mV, read trial by trial from one stepped run.

    circuit holds the comparator and its strobe, source the stimulus's line
    with {values} for its PWL points, and nodes the stimulus's two ends and the
    two decisions. timing is (first edge, period, change, ramp, read)."""
    first_edge, period, change, ramp, read = timing
    trials, points = staircase(levels, first_edge, period, change, ramp)
    edges = first_edge + period * np.arange(len(trials))
    table = folder() / f"{tag}.dat"
    table.unlink(missing_ok=True)
    values = pwl_values(points)
    probes = " ".join(f"v({node})" for node in nodes)
    body = (circuit + source.format(values=values) + "\n"
            + ".control\n"
            + f"save {probes}\n"
            + f"tran 50n {edges[-1] + read + 0.5e-6:.9g}\n"
            + f"wrdata {table} {probes}\n"
            + ".endc\n.end\n")
    simulate(tag, body, where)

    data = measure.read_table(table, ["plus", "minus", "above", "below"])
    stimulus = data["plus"] - data["minus"]
    # odd trials test ABOVE, even ones BELOW
    samples = edges + read
    high = measure.threshold(data["time"], stimulus, data["above"], samples[1::2], vdl / 2)
    low = measure.threshold(data["time"], stimulus, data["below"], samples[2::2], vdl / 2, rising=False)
    return 1e3 * high, 1e3 * low


def simulate(tag, body, where, header=None):
    """Run one deck under the corner's models; where sets supply and temperature.

    header replaces the run's own model header, for mismatch samples."""
    path = folder() / f"{tag}.sp"
    deck = (f"* {tag}\n"
            f'.include "{header or os.environ["SIGNOFF_HEADER"]}"\n'
            f'.include "{os.environ["SIGNOFF_NETLIST"]}"\n'
            f"{where}\n{SOLVER}{body}")
    path.write_text(deck)
    if Path(SEQUENCER).name in deck:
        sequencer = ROOT / SEQUENCER
        if not sequencer.is_file():
            raise SystemExit(f"{tag}: {sequencer} is missing, so d_cosim cannot load the sequencer (make rtl)")
        shutil.copyfile(sequencer, folder() / sequencer.name)

    # d_cosim reports a sequencer that it could not load and runs on without
    # it, so the run is ended at that line.
    lines = []
    with subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", path.name], cwd=folder(), text=True,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT) as process:
        for line in process.stdout:
            lines.append(line)
            if COSIM_FAILURE in line:
                process.kill()
                (folder() / f"{tag}.log").write_text("".join(lines))
                raise SystemExit(f"{tag}: d_cosim did not load the sequencer: {line.strip()}")
    log = "".join(lines)
    (folder() / f"{tag}.log").write_text(log)
    if process.returncode != 0 or re.search(r"^\s*error", log, re.I | re.M):
        raise SystemExit(f"{tag}: ngspice failed, see {folder() / (tag + '.log')}")
    wanted = float(where.split(".temp")[1])
    if f"TEMP = {wanted:.6f}" not in log:
        raise SystemExit(f"{tag}: did not run at {wanted:g} C")
    return log


def stop_after_done(vdl, tstop, settle=20e-6, step="50n"):
    """Control lines that end a whole-circuit run settle after DONE, or at tstop."""
    return f"""stop when v(done) > {vdl / 2}
tran {step} {tstop}
let last = length(time) - 1
if time[last] < {tstop}
  let tend = time[last] + {settle}
  set tend = $&tend
  delete all
  stop when time > $tend
  resume
end
"""


# ------------------------------------------------------------------------------
# Single pulse into the pair
# ------------------------------------------------------------------------------

PULSE_DECK = """.include "{root}/spice/perigee_analog.spice"
.options method=gear

* Supplies and reference
vavdd avdd 0 {{vdd}}
vdvdd dvdd 0 {{vdl}}
vref vref_s 0 1.2
rref vref_s vref 10k

* Commands through kit buffers, 1.8 V logic
ven en_s 0 pwl(0 0 1u 0 1.02u {{vdl}})
vtgon tgon_s 0 pwl(0 0 {start} 0 {start_edge} {{vdl}} {stop} {{vdl}} {stop_edge} 0)
vlow low_s 0 0
{trim_sources}
xb_en     en_s    0 0 dvdd dvdd en     sky130_fd_sc_hd__buf_2
xb_strobe low_s   0 0 dvdd dvdd strobe sky130_fd_sc_hd__buf_2
xb_tg1    {tg1}   0 0 dvdd dvdd tg1    sky130_fd_sc_hd__buf_2
xb_tg2    {tg2}   0 0 dvdd dvdd tg2    sky130_fd_sc_hd__buf_2
xb_sk1    {sk1}   0 0 dvdd dvdd sk1    sky130_fd_sc_hd__buf_2
xb_sk2    {sk2}   0 0 dvdd dvdd sk2    sky130_fd_sc_hd__buf_2
xb_trim0  trim0_s 0 0 dvdd dvdd trim0  sky130_fd_sc_hd__buf_2
xb_trim1  trim1_s 0 0 dvdd dvdd trim1  sky130_fd_sc_hd__buf_2
xb_trim2  trim2_s 0 0 dvdd dvdd trim2  sky130_fd_sc_hd__buf_2
xb_trim3  trim3_s 0 0 dvdd dvdd trim3  sky130_fd_sc_hd__buf_2

xmacro avdd 0 dvdd e1 e2 vref en en strobe tg1 tg2 sk1 sk2 trim0 trim1 trim2 trim3
+ above below perigee_analog
cabove above 0 5f
cbelow below 0 5f

* Electrode pair at {pair:+.2f} V, tissue returned to AVDD/2
vme1 e1m e1 0
vme2 e2m e2 0
rs1 e1m n1 1k
rs2 e2m n2 1k
ch1 n1 tissue 100n
ch2 n2 tissue 100n
rf1 n1 tissue 1meg
rf2 n2 tissue 1meg
rbody tissue mid 10meg
vmid mid 0 {{vdd/2}}
.ic v(n1)={{vdd/2+{half}}} v(n2)={{vdd/2-{half}}} v(tissue)={{vdd/2}}

.tran 20n {end}
.control
run
wrdata {table} i(vme1) i(vme2) v(e1) v(e2)
.endc
.end
"""


def pulse(tag, code, pair, where):
    """(time, electrode current, sunk pin voltage) of one pulse that lowers the pair toward zero."""
    table = folder() / f"{tag}.dat"
    table.unlink(missing_ok=True)
    bits = "\n".join(f"vtrim{bit} trim{bit}_s 0 " + ("{vdl}" if code >> bit & 1 else "0") for bit in range(4))
    above = pair > 0
    body = PULSE_DECK.format(
        root=ROOT, trim_sources=bits, pair=pair, half=pair / 2, table=table,
        start=PULSE[0], start_edge=PULSE[0] + 20e-9, stop=PULSE[1], stop_edge=PULSE[1] + 20e-9, end=WINDOW[1],
        tg1="low_s" if above else "tgon_s", tg2="tgon_s" if above else "low_s",
        sk1="tgon_s" if above else "low_s", sk2="low_s" if above else "tgon_s")
    simulate(tag, body, where)
    data = measure.read_table(table, ["i1", "i2", "v1", "v2"])
    return (data["time"], data["i1"], data["v1"]) if above else (data["time"], data["i2"], data["v2"])


def pulse_charge(tag, code, pair, where):
    """Charge in nC of one pulse that lowers the pair toward zero, at a trim code."""
    time, current, _ = pulse(tag, code, pair, where)
    return measure.pulse_charge(time, current, *WINDOW)


def pulse_pin(tag, code, pair, where):
    """(charge in nC, mean voltage of the sunk electrode in V) of one pulse that lowers the pair."""
    time, current, pin = pulse(tag, code, pair, where)

    # pin averaged once the sink has settled, 1 us after the command
    during = np.linspace(PULSE[0] + 1e-6, PULSE[1], 51)
    return measure.pulse_charge(time, current, *WINDOW), float(np.mean(np.interp(during, time, pin)))


def corner_code():
    """(trim code, untrimmed charge): the process corner's code, found at 5 V and 27 C.

    One untrimmed pulse gives the nearest code, and its neighbour toward the
    target is checked only where that code misses by more than half a step."""
    nominal = conditions(5.0, 27, 1.8)
    first = pulse_charge("trim_untrimmed", UNTRIMMED, 1.2, nominal)
    charges = {UNTRIMMED: first}

    def measured(code):
        if code not in charges:
            charges[code] = pulse_charge(f"trim_code{code}", code, 1.2, nominal)
        return charges[code]

    guess = measure.trim_code(first, UNTRIMMED, TARGET_NC)
    neighbour = measure.neighbour_toward(measured(guess), guess, TARGET_NC)
    if neighbour is not None:
        measured(neighbour)
    return measure.nearest(charges, TARGET_NC), first


# ------------------------------------------------------------------------------
# Mode changes
# ------------------------------------------------------------------------------

CLOCK_HALF = 5e-6         # every clock edge starts at a multiple of this
# Both gates close for the period after DONE, so the pair carries no current
# from 0.5 us after they open until EN falls, 10 us to 15 us after DONE.
RESIDUAL_AFTER_DONE = 14e-6
EDGE = 20e-9
REQUEST_LIMIT = 605e-6    # a request whose DONE never comes runs this long, past the 600 us budget
PAIR_FARAD = 50e-9        # the two 0.1 uF electrodes in series


def pair_at(e1, e2):
    """.ic line for an electrode pair at rest, its tissue node midway."""
    return f".ic v(n1)={e1:g} v(n2)={e2:g} v(tissue)={(e1 + e2) / 2:g}\n"


def alter_pwl(name, points):
    """Control line that makes a bench source piecewise linear through (time, value) points."""
    return f"alter @{name}[pwl] = [ {pwl_values(points)} ]\n"


def clock_through(last_edge, vdl):
    """PWL points of the bench clock, held at its level after the edge that starts at last_edge."""
    count = round(last_edge / CLOCK_HALF)
    if count < 1 or abs(count * CLOCK_HALF - last_edge) > 1e-9:
        raise ValueError(f"no clock edge starts at {last_edge:g} s")
    points, level = [(0.0, 0.0)], 0.0
    for k in range(1, count + 1):
        following = vdl if k % 2 else 0.0
        points += [(k * CLOCK_HALF, level), (k * CLOCK_HALF + EDGE, following)]
        level = following
    return points


def resume_until(limit, condition=None):
    """Control lines that continue a stopped run past limit (seconds, or a control expression), or until condition holds."""
    limit = limit if isinstance(limit, str) else f"{limit:.9g}"
    until = f"stop when {condition}\n" if condition else ""
    return f"delete all\n{until}stop when time > {limit}\nresume\n"


def now(name):
    """Control lines that keep the time at which a run stopped, as vector and variable name."""
    return f"let {name} = time[length(time) - 1]\nset {name} = $&{name}\n"


def request(table, columns, vdl, wake_after=0.0, settle=RESIDUAL_AFTER_DONE):
    """(DONE time after WAKE in us, residual in mV settle after DONE) of the first request after wake_after.

    TIMEOUT or a missing edge is an error."""
    data = measure.read_table(table, columns)
    level = vdl / 2
    wake = measure.edge_time(data["time"], data["wake"], level, wake_after)
    if "timeout" in data and np.any((data["timeout"] > level) & (data["time"] > wake)):
        raise measure.MeasureError("TIMEOUT rose after WAKE")
    return measure.balance(data["time"], data["done"], data["e1"], data["e2"], wake, level, settle)


# ------------------------------------------------------------------------------
# Mismatch samples
# ------------------------------------------------------------------------------

def sample_header(seed):
    """A copy of the run's header with mismatch switched on and the given seed."""
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    text, switched = re.subn(r"^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", text, flags=re.M)
    text, seeded = re.subn(r"^(\.options?\b.*\bseed=)\d+", rf"\g<1>{seed}", text, flags=re.M)
    if switched != 1 or seeded != 1:
        raise SystemExit(f"{os.environ['SIGNOFF_HEADER']}: no single MC_MM_SWITCH line or seed option to set")
    path = folder() / f"header_seed{seed}.spice"
    path.write_text(text)
    return path
