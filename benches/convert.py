#!/usr/bin/env python3
"""Whole-circuit conversions of eight DC inputs, one ngspice process each."""

import os
import pathlib
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
INPUTS = [-0.95 + 1.9 * index / 7 for index in range(8)]

PERIOD = 3.125e-6
RESET_END = 17.5 * PERIOD          # reset longer than a frame, released at a falling edge
FRAME = 16 * PERIOD
FIRST_START = 18 * PERIOD          # SMP rises at the first rising edge after reset
SECOND_START = FIRST_START + FRAME
STOP = SECOND_START + FRAME + 0.5e-6
# Power window: one frame holding exactly one plate reset, one SMP rise and one conversion
POWER_FROM = SECOND_START - 1.2e-6
POWER_TO = POWER_FROM + FRAME
SOURCES = ["vdd", "vref", "vcm", "vaq"]
BITS = [f"dout{bit}" for bit in range(9, -1, -1)]
SPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector",
                         re.I | re.M)

DECK = """* BOTAQ conversion of one DC input
.include {header}
.include {netlist}
.include {top}

* Supply and references through their source resistance
Vvdd vdd_src 0 {{vdd}}
Rvdd vdd_src vdd 10
Vvref vref_src 0 {{vdd}}
Rvref vref_src vref 100
Vvcm vcm_src 0 {{vdd/2}}
Rvcm vcm_src vcm 100
Vvaq vaq_src 0 {{vdd/4}}
Rvaq vaq_src vaq 100

* Differential input, common mode at VCM
Vinp inp_src 0 {{vdd/2 + {fraction}*vdd/2}}
Rinp inp_src inp 200
Vinn inn_src 0 {{vdd/2 - {fraction}*vdd/2}}
Rinn inn_src inn 200

* Clock and reset with real edges
Vclk clk_src 0 pulse(0 {{vdd}} 0 2n 2n {half} {period})
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 0 {reset_end} 0 {reset_edge} {{vdd}})
Rrst rst_src rst_n 50

Xadc inp inn vref vcm vaq clk rst_n dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done vdd 0 botaq

.control
save v(vdd) v(vref) v(vcm) v(vaq) i(vvdd) i(vvref) i(vvcm) i(vvaq) v(xadc.topp) v(xadc.topn) {bits}
tran 10n {stop}
set wr_singlescale
wrdata power.txt v(vdd) i(vvdd) v(vref) i(vvref) v(vcm) i(vvcm) v(vaq) i(vvaq)
wrdata plates.txt v(xadc.topp) v(xadc.topn)
wrdata codes.txt {bits}
.endc
.end
"""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"convert: ${name} is not set; run this bench through signoff")
    return value


def prepare_top(folder):
    """Copy the top level with the sequencer image linked into the run folder."""
    image = ROOT / "build" / "botaq_seq.vvp"
    if not image.is_file():
        raise SystemExit(f"convert: {image} is missing; run make first")
    link = folder / "botaq_seq.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(image)
    text = (ROOT / "circuits" / "botaq.spice").read_text()
    text = text.replace("$ROOT/build/botaq_seq.vvp", "./botaq_seq.vvp")
    top = folder / "botaq.spice"
    top.write_text(text)
    return top


def value_at(table, time, column):
    index = int(min(range(len(table)), key=lambda row: abs(table[row][0] - time)))
    return table[index][column]


def code_at(table, time, vdd):
    bits = [int(value_at(table, time, column) > vdd / 2) for column in range(1, 11)]
    return int("".join(map(str, bits)), 2)


def convert(index, fraction, header, netlist, base, vdd):
    folder = base / f"input{index}"
    folder.mkdir(parents=True, exist_ok=True)
    top = prepare_top(folder)
    deck = DECK.format(header=header, netlist=netlist, top=top, fraction=f"{fraction:.6f}",
                       half=f"{PERIOD / 2 - 2e-9:.6e}", period=f"{PERIOD:.6e}",
                       reset_end=f"{RESET_END:.6e}", reset_edge=f"{RESET_END + 2e-9:.6e}",
                       stop=f"{STOP:.6e}", bits=" ".join(f"v({bit})" for bit in BITS))
    (folder / "convert.sp").write_text(deck)
    with open(folder / "ngspice.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "convert.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "ngspice.log").read_text(errors="replace")
    if done.returncode != 0 or SPICE_ERROR.search(text):
        raise RuntimeError(f"ngspice failed for input {fraction:+.4f} FS, see {folder}/ngspice.log")

    codes = measure.read_table(folder / "codes.txt", 11)
    first = code_at(codes, SECOND_START - 0.5e-6, vdd)
    second = code_at(codes, STOP - 0.2e-6, vdd)

    power = measure.read_table(folder / "power.txt", 9)
    window = (power[:, 0] >= POWER_FROM) & (power[:, 0] <= POWER_TO)
    watts = sum(measure.delivered_power(power[window, 0], power[window, 2 * n + 1], power[window, 2 * n + 2])
                for n in range(len(SOURCES)))

    plates = measure.read_table(folder / "plates.txt", 3)
    frame = (plates[:, 0] >= SECOND_START - PERIOD / 2) & (plates[:, 0] <= STOP)
    return first, second, watts, float(plates[frame, 1:].min()), float(plates[frame, 1:].max())


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    base = pathlib.Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    single = os.environ.get("SIGNOFF_INPUT")
    inputs = [float(single)] if single else INPUTS

    print(f"convert: {len(inputs)} inputs at {os.environ.get('SIGNOFF_CORNER', '?')}, one ngspice each", flush=True)
    with ThreadPoolExecutor(len(inputs)) as pool:
        jobs = [pool.submit(convert, index, fraction, header, netlist, base, vdd) for index, fraction in enumerate(inputs)]
        results = [job.result() for job in jobs]

    for fraction, (first, second, watts, low, high) in zip(inputs, results):
        print(f"convert: input {fraction:+.4f} FS gives {second} (first conversion {first}), "
              f"{watts * 1e6:.4f} uW, plates {low:.3f} V to {high:.3f} V", flush=True)
    if single:
        print(f"code = {results[0][1]}")
        return

    firsts = [result[0] for result in results]
    seconds = [result[1] for result in results]
    print(f"monotonic = {measure.monotonic(seconds)}")
    print(f"line_dev_lsb = {measure.line_deviation(inputs, seconds):.4f}")
    print(f"power_uw = {sum(result[2] for result in results) / len(results) * 1e6:.5f}")
    print(f"first_second_diff_lsb = {measure.largest_difference(firsts, seconds):g}")
    print(f"top_min_v = {min(result[3] for result in results):.4f}")
    print(f"top_max_v = {max(result[4] for result in results):.4f}")


if __name__ == "__main__":
    main()
