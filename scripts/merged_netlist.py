"""Give Magic's merged extraction of the core the schematic's name and port order."""
import re
import sys


def schematic_ports(path, cell):
    text = re.sub(r"\n\+", " ", open(path).read())
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise SystemExit(f"no .subckt {cell} in {path}")


# Magic writes merged fingers as one finger with M copies, which is kept: the kit's model
# computes the gate resistance of an ng-finger device from its whole width, so a device of
# many fingers written with ng carries ng times the gate resistance of its fingers in parallel.
def unmerge(line):
    words = line.split()
    if not words[0].upper().startswith("X") or not words[5].endswith("mos") or "pre_layout" in line:
        return line
    return line + " pre_layout=0"


# An instance line's nodes and model: the words before its first parameter.
def instance(words):
    params = [i for i, word in enumerate(words) if "=" in word]
    model = (params[0] if params else len(words)) - 1
    return words[1:model], model


def node(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


# Magic's inner net names carry dots and other signs that ngspice reads as hierarchy.
def clean(line):
    words = line.split("**")[0].split()
    if words[0][0].upper() in "CR":
        return " ".join([words[0], node(words[1]), node(words[2])] + words[3:])
    if words[0][0].upper() == "X":
        nodes, model = instance(words)
        return " ".join([words[0]] + [node(word) for word in nodes] + words[model:])
    return line


# A net that touches only capacitors has no DC path; it is held by 1e15 ohm, as the
# resistor bodies' islands are in any extraction.
def floating(lines, ports):
    touched, held = set(), set(ports)
    for line in lines:
        words = line.split()
        if not words or words[0][0].upper() not in "XCR":
            continue
        if words[0][0].upper() == "X":
            nodes, model = instance(words)
            if words[model] == "cap_cmim":
                touched.update(nodes)
            else:
                held.update(nodes)
        elif words[0][0].upper() == "C":
            touched.update(words[1:3])
        else:
            held.update(words[1:3])
    return sorted(touched - held)


def main(raw, schematic, out, cell="gb_core"):
    ports = schematic_ports(schematic, cell)
    lines = re.sub(r"\n\+", " ", open(raw).read()).splitlines()
    header = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt")]
    if len(header) != 1:
        raise SystemExit(f"{raw}: expected one .subckt, found {len(header)}")
    found = lines[header[0]].split()[2:]
    if sorted(found) != sorted(ports):
        raise SystemExit(f"{raw}: ports {' '.join(found)} differ from the schematic's {' '.join(ports)}")
    with open(out, "w") as stream:
        stream.write(f"* {cell}, extracted by Magic with parallel devices merged (written by scripts/merged_netlist.py)\n")
        stream.write(".subckt " + cell + " " + " ".join(ports) + "\n")
        body = [unmerge(clean(line)) for line in lines
                if line and not line.startswith("*") and not line.lower().startswith((".subckt", ".ends"))]
        stream.write("\n".join(body) + "\n")
        for index, net in enumerate(floating(body, ports)):
            stream.write(f"Rfloat{index} {net} vss 1e15\n")
        stream.write(".ends " + cell + "\n")


if __name__ == "__main__":
    main(*sys.argv[1:4])
