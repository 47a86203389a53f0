import math
import os
import sys
from pathlib import Path

# 1 LSB at the row-0 comparator is VDD/32 at VA times CA/Ctot = 32/62.
LSB_PER_VDD = 1 / 62
SENSES = {"plus": "one", "minus": "zero"}
COLUMNS = ("time", "v(strobe)", "v(inp)", "v(inn)", "v(one)", "v(zero)", "v(vdd)")


class BenchError(Exception):
    pass


def read_waveform(path):
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    names = lines[0].lower().split()
    if not names:
        raise BenchError(f"{path}: empty")
    if missing := [name for name in COLUMNS if name not in names]:
        raise BenchError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path}:{number}: not a row of numbers") from None
        if len(values) != len(names):
            raise BenchError(f"{path}:{number}: {len(values)} values for {len(names)} columns")
        if not all(map(math.isfinite, values)):
            raise BenchError(f"{path}:{number}: a value that is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise BenchError(f"{path}: fewer than two rows")
    wave = {name: [row[names.index(name)] for row in rows] for name in COLUMNS}
    if any(later <= earlier for earlier, later in zip(wave["time"], wave["time"][1:])):
        raise BenchError(f"{path}: time does not increase")
    return wave


def kick(wave, sense, path):
    """The peak change of V(INP) - V(INN) while STROBE is high, signed, and in LSB."""
    vdd = wave["v(vdd)"][0]
    if vdd <= 0:
        raise BenchError(f"{path}: VDD is {vdd} V")
    strobe = wave["v(strobe)"]
    if strobe[0] > 0.01 * vdd:
        raise BenchError(f"{path}: STROBE is not low at the start")
    rise = next((index for index, volts in enumerate(strobe) if volts > 0.5 * vdd), None)
    if rise is None:
        raise BenchError(f"{path}: STROBE never rises")
    start = max(index for index in range(rise) if strobe[index] <= 0.01 * vdd)
    end = next((index for index in range(rise, len(strobe)) if strobe[index] < 0.5 * vdd), len(strobe))

    winner = SENSES[sense]
    loser = "zero" if winner == "one" else "one"
    if wave[f"v({winner})"][end - 1] < 0.8 * vdd or wave[f"v({loser})"][end - 1] > 0.2 * vdd:
        raise BenchError(f"{path}: the comparator did not raise {winner.upper()} alone by the end of the strobe")

    difference = [inp - inn for inp, inn in zip(wave["v(inp)"], wave["v(inn)"])]
    change = max((value - difference[start] for value in difference[start + 1:end]), key=abs)
    return change, abs(change) / (vdd * LSB_PER_VDD)


def main(folder):
    found = {}
    for sense in SENSES:
        path = Path(folder, f"kickback_{sense}.txt")
        found[sense] = kick(read_waveform(path), sense, path)
    for sense, (change, lsb) in found.items():
        print(f"kick_{sense}_mv = {change * 1e3:.6g}")
        print(f"kick_{sense}_lsb = {lsb:.6g}")
    print(f"kick_lsb = {max(lsb for _, lsb in found.values()):.6g}")


if __name__ == "__main__":
    if "SIGNOFF_DIR" not in os.environ:
        sys.exit("error: SIGNOFF_DIR is not set")
    try:
        main(os.environ["SIGNOFF_DIR"])
    except BenchError as error:
        sys.exit(f"error: {error}")
