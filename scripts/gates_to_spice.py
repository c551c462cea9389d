"""Gate-level netlist to SPICE"""
import json
import re
import sys


def kit_ports(path):
    """Port order of every .subckt in the kit's cell netlist."""
    ports = {}
    with open(path) as stream:
        for line in stream:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt":
                ports[words[1]] = words[2:]
    if not ports:
        sys.exit(f"gates_to_spice: no .subckt in {path}")
    return ports


def net_names(module):
    """A SPICE net name for every bit of the module; constants map to the supplies."""
    names = {"0": "vss", "1": "dvdd"}
    for name, port in module["ports"].items():
        for index, bit in enumerate(port["bits"]):
            plain = re.sub(r"\[(\d+)\]", r"_\1", name)
            names[bit] = plain if len(port["bits"]) == 1 else f"{plain}_{index}"
    for name, net in module["netnames"].items():
        for index, bit in enumerate(net["bits"]):
            if bit not in names:
                base = re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_") or "net"
                names[bit] = f"n_{base}" if len(net["bits"]) == 1 else f"n_{base}_{index}"
    return names


def main(netlist_path, cells_path, output_path):
    with open(netlist_path) as stream:
        design = json.load(stream)
    top_name, module = next((name, module) for name, module in design["modules"].items()
                            if module.get("attributes", {}).get("top"))
    ports = kit_ports(cells_path)
    names = net_names(module)

    # Order the ports as the subcircuit line
    port_list = []
    for name, port in module["ports"].items():
        port_list += [names[bit] for bit in port["bits"]]
    lines = [f"* {top_name} on the kit's cells, written by scripts/gates_to_spice.py from the Yosys netlist",
             f".subckt {top_name} " + " ".join(port_list) + " dvdd vss"]

    # Write one instance for each cell
    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in ports:
            sys.exit(f"gates_to_spice: {kind} is not a kit cell")
        nodes = []
        for pin in ports[kind]:
            if pin == "VDD":
                nodes.append("dvdd")
            elif pin == "VSS":
                nodes.append("vss")
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                nodes.append(names[bits[0]] if bits else "vss")
            else:
                nodes.append(f"open_{index}_{pin}")
        lines.append(f"xgate{index} " + " ".join(nodes) + f" {kind}")
    lines.append(f".ends {top_name}")
    with open(output_path, "w") as stream:
        stream.write("\n".join(lines) + "\n")
    print(f"gates_to_spice: {len(module['cells'])} cells written to {output_path}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: gates_to_spice.py NETLIST.json CELLS.spice OUTPUT.spice")
    main(*sys.argv[1:])
