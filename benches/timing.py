import os
import re
import sys
from fractions import Fraction
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from conversion import (SETTLED, BenchError, Conversion, batches, cost, environment, figures,  # noqa: E402
                        in_parallel, model_code, read_supply, register_timing, run_all, sampling_edge_ns, settling,
                        start_point, stepping)

# the transitions into code 16, which the MSB row decides, and into code 1, which the LSB row decides
BESIDE = [16, 1]
NEAR = Fraction(1, 64)
# Above 16 was the slowest input at all six points of the 36-input bench on the layout of the commit
# "Test the bus's row order: rows of nets that fall at the sampling edge first, then the input's, then
# the rest", and these were the slowest code centres there (page ctl_timing, section Inputs of the timing bench).
SLOWEST_CENTRES = [9, 10]
# The linearity bench's slowest conversions on that layout lay 1/8 LSB below the transitions into codes
# 11 and 6, at four and at two of the six points.
EIGHTH_BELOW = [11, 6]
EIGHTH = Fraction(1, 8)
STOP_NS = 110.0
PLATES = "C4 plates of row 3 within VDD/1024 of VSS, after VALID4"


def cases(vdd, start):
    """(label, input in LSB, codes that are right) for the inputs whose conversions t_conv is taken from.

    They lie beside the two transitions, at the slowest inputs found before, and at the centre whose
    code differs in every bit from the register's start word.
    """
    found = []
    for code in BESIDE:
        for sign, side in ((-1, "below"), (1, "above")):
            found.append((f"{side}_{code}", code + sign * NEAR, {code - 1, code}))
    for code in EIGHTH_BELOW:
        found.append((f"eighth_below_{code}", code - EIGHTH, {code - 1, code}))
    for code in dict.fromkeys(SLOWEST_CENTRES + [start ^ 31]):
        found.append((f"centre_{code}", Fraction(2 * code + 1, 2), {code}))
    for label, lsb, right in found:
        model = model_code(lsb * Fraction(vdd) / 32, vdd)
        if model not in right:
            raise BenchError(f"{label}: the model gives code {model}, not one of {sorted(right)}")
    return found


def start_word(node_set, vdd):
    """The register's code in the operating point that every conversion starts from, read from its D pins."""
    try:
        text = Path(node_set).read_text()
    except OSError as error:
        raise BenchError(f"{node_set}: {error.strerror}") from None
    word = 0
    for bit in range(5):
        found = re.findall(rf"(?m)^\.nodeset v\(d{bit}\)=(\S+)$", text)
        if len(found) != 1:
            raise BenchError(f"{node_set} holds {len(found)} voltages of D{bit}")
        level = float(found[0]) / vdd
        if SETTLED <= level <= 1 - SETTLED:
            raise BenchError(f"{node_set}: D{bit} starts at {level:.3f} VDD, at neither rail")
        word |= (level > 0.5) << bit
    return word


def judge(results, setup_ns, clock_to_output_ns):
    """The bench's figures from (label, input, right codes, figures of the conversion) and the register's timing."""
    if not results:
        raise BenchError("no conversion was run")
    settling([result[3] for result in results], clock_to_output_ns)
    worst = max(results, key=lambda result: result[3]["t_conv_ns"])
    setups = [result[3]["d0_setup_ns"] for result in results if "d0_setup_ns" in result[3]]
    if not setups:
        raise BenchError("no conversion ended with D0 = 1, so the setup of D0 was never measured")
    wrong = [result for result in results if result[3]["code"] not in result[2]]
    errors = [result[3]["plates_error_lsb"] for result in results if "plates_error_lsb" in result[3]]
    if not errors:
        raise BenchError("no conversion read the plates at a strobe")
    return {
        "t_conv_ns": worst[3]["t_conv_ns"],
        "done_margin_ns": min(result[3]["done_margin_ns"] for result in results),
        "code_lead_ns": min(result[3]["code_lead_ns"] for result in results),
        "d0_setup_ns": min(setups),
        "register_setup_ns": setup_ns,
        "d0_slack_ns": min(setups) - setup_ns,
        "codes_right": 0 if wrong else 1,
        "clock_to_output_ns": clock_to_output_ns,
        "plates_error_lsb": max(errors),
    }, worst, wrong


def refuse_wrong(wrong):
    """t_conv is taken only from conversions that gave a code that the model allows."""
    if wrong:
        raise BenchError(f"{len(wrong)} conversions gave a code that the model does not allow, so t_conv is not measured")


def shares(conversion):
    """The parts of CLK fall to DONE, in ns, from the measures of one conversion."""
    values = {name: value * 1e9 for name, value in conversion.values.items() if name.endswith(("_rise", "_settled"))}
    wanted = ["hold_rise", "done_rise"] + [f"strobe{row}_rise" for row in range(5)] + [f"valid{row}_rise" for row in range(5)]
    missing = [name for name in wanted if name not in values]
    if missing:
        raise BenchError(f"{conversion.label}: no {', '.join(missing)}")
    found = {
        "CLK fall to HOLD": values["hold_rise"] - sampling_edge_ns(),
        "HOLD to STROBE4": values["strobe4_rise"] - values["hold_rise"],
    }
    for row in range(4, -1, -1):
        found[f"decision of row {row}"] = values[f"valid{row}_rise"] - values[f"strobe{row}_rise"]
        if row:
            found[f"VALID{row} to STROBE{row - 1}"] = values[f"strobe{row - 1}_rise"] - values[f"valid{row}_rise"]
    found["VALID0 to DONE"] = values["done_rise"] - values["valid0_rise"]
    if "plate_settled" in values:
        found[PLATES] = values["plate_settled"] - values["valid4_rise"]
    return found


def plate_error_lsb(conversion, code, vdd):
    """The largest distance of the Cj plates of bit k + 1 in row k from their rail as STROBEk starts, in LSB at P.

    Those plates have had the least time to settle. Row k carries 2^(k + 1) of them against the
    32 units of CA, so a distance V on them is V 2^(k + 1) / VDD LSB.
    """
    worst = 0.0
    for row in range(4):
        name = f"plates{row}_at_strobe"
        if name not in conversion.values:
            raise BenchError(f"{conversion.label}: the plates of bit {row + 1} in row {row} were not read at STROBE{row}")
        rail = vdd if code >> (row + 1) & 1 else 0.0
        worst = max(worst, abs(conversion.values[name] - rail) * 2 ** (row + 1) / vdd)
    return worst


def main():
    folder, header, netlist = environment()
    vdd = read_supply(os.environ.get("SIGNOFF_VDD"))
    results, parts = [], {}
    start, start_cpu_s = start_point(folder, header, netlist, vdd, vdd / 2)

    def convert(batch):
        return run_all(batch, vdd, folder, header, netlist, STOP_NS, start)

    word = start_word(start, vdd)
    print(f"register start word: {word}")
    found_cases = cases(vdd, word)
    conversions = [Conversion(label, float(lsb * Fraction(vdd) / 32)) for label, lsb, _ in found_cases]
    runs = in_parallel(convert, batches(conversions))
    for (label, lsb, right), conversion in zip(found_cases, conversions):
        found = figures(conversion, vdd)
        results.append((label, lsb, right, found))
        parts[label] = shares(conversion)
        found["plates_error_lsb"] = plate_error_lsb(conversion, found["code"], vdd)
        print(f"{label}: input {float(lsb):.6f} LSB, code {found['code']}, strobe {found['strobe_ns']:.3f} ns, "
              f"DONE {found['done_ns']:.3f} ns")
    values, worst, wrong = judge(results, *register_timing(folder, header, netlist))
    for label, lsb, right, found in results:
        print(f"{label}: t_conv {found['t_conv_ns']:.3f} ns, last bit settled {found['settled_ns']:.3f} ns")
    for label, lsb, right, found in wrong:
        print(f"wrong code: {label} at {float(lsb):.6f} LSB gave {found['code']}, the model allows {sorted(right)}")
    refuse_wrong(wrong)
    print(f"slowest: {worst[0]} at {float(worst[1]):.6f} LSB")
    for part, value in parts[worst[0]].items():
        print(f"share of {worst[0]}: {part} {value:.3f} ns")
    measured = [label for label in parts if PLATES in parts[label]]
    if measured:
        slowest = max(measured, key=lambda label: parts[label][PLATES])
        print(f"slowest plates: {slowest}, {PLATES} {parts[slowest][PLATES]:.3f} ns")
    print(cost([start_cpu_s], "operating point for the node set"))
    print(cost([cpu_s for _, cpu_s in runs], f"ngspice runs of {len(conversions)} conversions from the operating "
                                             "point to DONE, each conversion from its own input"))
    print(f"cost: {sum(cpu_s for _, cpu_s in runs) / len(conversions):.2f} CPU-s a conversion")
    print(stepping(conversions))
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"error: {error}")
