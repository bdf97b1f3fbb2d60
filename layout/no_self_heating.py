import re
import sys

# The kit's npn13G2 defaults to selft=1, and its thermal node stalls ngspice
# at zero current and at -40 C. The units run at 0.08 to 0.6 uA, under 0.1 K
# of self-heating, so the extracted core gets selft=0 as the schematic has it.
NPN = re.compile(r"^(x\S+\s+(?:\S+\s+){4}npn13g2\b.*?)\s*$", re.IGNORECASE)


def main(source, target):
    lines = []
    units = 0
    with open(source, encoding="ascii") as netlist:
        for line in netlist:
            match = NPN.match(line)
            if match:
                if re.search(r"\bselft\s*=", line, re.IGNORECASE):
                    raise ValueError(f"{source}: selft is already set in '{line.strip()}'")
                line = match.group(1) + " selft=0\n"
                units += 1
            lines.append(line)
    if units == 0:
        raise ValueError(f"{source}: no npn13g2 instance found")

    with open(target, "w", encoding="ascii") as netlist:
        netlist.write(f"* written by layout/no_self_heating.py from {source}: {units} npn13g2 units with selft=0\n")
        netlist.writelines(lines)
    print(f"no_self_heating: {units} npn13g2 units in {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: no_self_heating.py EXTRACTED.spice OUTPUT.spice")
    try:
        main(sys.argv[1], sys.argv[2])
    except (OSError, ValueError) as error:
        sys.exit(f"ERROR: {error}")
