"""Print the reading of a `signoff sim` run of the sequence bench, read from standard input."""

import re
import sys


def main():
    text = sys.stdin.read()
    sys.stdout.write(text)
    values = dict(re.findall(r"\b(temperature_reading_c|rail_reading_v)=(-?[\d.]+(?:[eE][+-]?\d+)?)", text))
    if len(values) != 2:
        print("error: the run printed no reading", file=sys.stderr)
        return 1
    print(f"temperature {float(values['temperature_reading_c']):.2f} C, rail {float(values['rail_reading_v']):.4f} V "
          "(schematic, tt, state A alone)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
