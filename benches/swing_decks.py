"""Write the swing decks: benches/swing.sp with every converter, and one deck per converter for
the rows over mismatch samples, which would otherwise simulate every converter in each sample."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import cell_table

# read times of Z, in the second and third periods
READS = (("high", "second", "1.4u"), ("low", "second", "1.9u"), ("high", "third", "2.4u"), ("low", "third", "2.9u"))


def short(cell):
    return cell.removeprefix("cordial_")


def deck(cells, title):
    lines = [f"* {title}",
             "* written by benches/swing_decks.py",
             ".param period=1u edge=1n",
             "",
             "Vdd vdd 0 {vdd}",
             "Vddl vddl 0 {vddl}",
             "Va a 0 pulse(0 {vddl} 0 {edge} {edge} {period/2-edge} {period})"]
    for cell in cells:
        lines += [f"X{short(cell)} a z_{short(cell)} vdd vddl 0 {cell}",
                  f"Cload_{short(cell)} z_{short(cell)} 0 {{cload}}"]
    lines += ["",
              "* with no load, Z rings by up to 1 mV at ss and -40 C under the trapezoidal rule at a 1 ns step.",
              "* The step is held to 0.2 ns to avoid it.",
              ".tran 1n 3u 0 0.2n",
              "",
              "* the first period lets the power-up state settle. Z is read in the second and third, because near",
              "* the limit the extracted cell can miss every other edge, and benches/swing.py keeps the worse reading."]
    for cell in cells:
        for level, period, time in READS:
            lines.append(f".meas tran {short(cell)}_z_{level}_{period} find v(z_{short(cell)}) at={time}")
    lines += ["", ".end"]
    return "\n".join(lines) + "\n"


def decks(converters):
    found = {"swing.sp": deck(converters, "levels of Z of every converter 400 ns after each edge of A at the corner's VDDL")}
    for cell in converters:
        found[f"swing_{short(cell)}.sp"] = deck([cell], f"levels of Z of {cell} 400 ns after each edge of A")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "benches"))
    args = parser.parse_args(argv)
    for name, text in decks(cell_table.names("converter")).items():
        path = Path(args.out) / name
        path.write_text(text)
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
