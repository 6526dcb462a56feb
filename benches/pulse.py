#!/usr/bin/env python3
# ==============================================================================
# pulse.py    charge per pulse after trim at 5 V and 27 C
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TARGET_NC = 3.0 * 1.005   # aimed 0.5 % high at 27 C, so the drift to 0 C and 70 C splits evenly
UNTRIMMED = 8             # first code above the centre of the trim range
PULSE = (12e-6, 22e-6)    # command window of the single pulse
WINDOW = (11e-6, 26e-6)   # charge integration window

DECK = """* pulse {tag}
.include "{header}"
.include "{netlist}"
.include "{root}/spice/perigee_analog.spice"
{conditions}
.options method=gear

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vavdd avdd 0 {{vdd}}
vdvdd dvdd 0 {{vdl}}
vref vref_s 0 1.2
rref vref_s vref 10k

* ------------------------------------------------------------------------------
* Commands through kit buffers, 1.8 V logic
* ------------------------------------------------------------------------------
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

xmacro avdd 0 dvdd e1 e2 vref en strobe tg1 tg2 sk1 sk2 trim0 trim1 trim2 trim3
+ above below perigee_analog
cabove above 0 5f
cbelow below 0 5f

* ------------------------------------------------------------------------------
* Electrode pair at {pair:+.1f} V, tissue returned to AVDD/2
* ------------------------------------------------------------------------------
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
wrdata {table} i(vme1) i(vme2)
.endc
.end
"""


def simulate(tag, code, pair, conditions):
    folder = Path(os.environ["SIGNOFF_DIR"])
    table = folder / f"{tag}.dat"
    table.unlink(missing_ok=True)
    bits = "\n".join(f"vtrim{bit} trim{bit}_s 0 " + ("{vdl}" if code >> bit & 1 else "0") for bit in range(4))
    above = pair > 0
    deck = DECK.format(
        tag=tag, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT,
        conditions=conditions, trim_sources=bits, pair=pair, half=pair / 2, table=table,
        start=PULSE[0], start_edge=PULSE[0] + 20e-9, stop=PULSE[1], stop_edge=PULSE[1] + 20e-9, end=WINDOW[1],
        tg1="low_s" if above else "tgon_s", tg2="tgon_s" if above else "low_s",
        sk1="tgon_s" if above else "low_s", sk2="low_s" if above else "tgon_s")
    path = folder / f"{tag}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{tag}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not table.exists():
        raise SystemExit(f"pulse: ngspice failed on {tag}, see {folder / (tag + '.log')}")
    wanted = float(conditions.split(".temp")[1])
    if f"TEMP = {wanted:.6f}" not in done.stdout:
        raise SystemExit(f"pulse: {tag} did not run at {wanted:g} C")
    data = measure.read_table(table, ["e1", "e2"])
    current = data["e1"] if above else data["e2"]
    return measure.pulse_charge(data["time"], current, *WINDOW)


def main():
    vdd, temp, vdl = (float(os.environ[name]) for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_VDL"))

    # Trim once for the process corner, at 5 V and 27 C
    nominal = ".param vdd=5.0 vdl=1.8\n.temp 27"
    first = simulate("trim_untrimmed", UNTRIMMED, 1.2, nominal)
    guess = measure.trim_code(first, UNTRIMMED, TARGET_NC)
    charges = {UNTRIMMED: first}
    for code in (guess - 1, guess, guess + 1):
        if 0 <= code < measure.TRIM_CODES and code not in charges:
            charges[code] = simulate(f"trim_code{code}", code, 1.2, nominal)
    code = measure.nearest(charges, TARGET_NC)

    # Both directions at the point's supply and temperature
    here = f".param vdd={vdd} vdl={vdl}\n.temp {temp}"
    positive = simulate("charge_pos", code, 1.2, here)
    negative = simulate("charge_neg", code, -1.2, here)
    print(f"trim_code = {code}")
    print(f"charge_untrimmed_nc = {first:.5f}")
    print(f"charge_pos_nc = {positive:.5f}")
    print(f"charge_neg_nc = {negative:.5f}")


if __name__ == "__main__":
    main()
