import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PARENTS = ("homir_amp", "homir_twg")

# The top's instances in the top's own order. sky130 draws each device's mismatch when
# the netlist is read, in instance order, so every deck that lists these lines in this
# order gives each device the same draw within one sample, whatever its sources.
INSTANCES = (
    ("XBIAS", ("IBIAS", "NBIAS", "PBIAS", "VDD", "VSS"), "homir_bias"),
    ("XARMS", ("VA", "VDD", "VSS"), "homir_arms"),
    ("XVAF", ("VA", "VSS"), "homir_vafilter"),
    ("XSW", ("SW", "PH", "PHB", "PRE", "PREB", "VPRE", "VDD", "VSS"), "homir_switch"),
    ("XPB", ("SNS", "VPRE", "VPRE", "PRE", "NBIAS", "VDD", "VSS"), "homir_prebuf"),
    ("XAMP", ("SNS", "VA", "VCTRL", "CHI", "CLO", "NBIAS", "PBIAS", "VDD", "VSS"), "homir_amp"),
    ("XCMP", ("VCTRL", "TRIV", "CMP", "NBIAS", "PBIAS", "VDD", "VSS"), "homir_comp"),
    ("XDRV", ("CMP", "PH", "PHB", "PWM", "PRE", "PREB", "VDD", "VSS"), "homir_driver"),
    ("XDIV", ("VHI", "VLO", "VDD", "VSS"), "homir_divider"),
    ("XTWG", ("VHI", "VLO", "TRIV", "TRI", "NBIAS", "PBIAS", "VDD", "VSS"), "homir_twg"),
    ("XCREF", ("CHI", "CLO", "VDD", "VSS"), "homir_clampref"),
)


def instances(**nets):
    """The top's instances at deck level, each pin on the top's net unless a deck renames it.

    VSS is ground. A keyword renames a net for every instance (vctrl="out"), and INSTANCE_PORT renames one
    pin of one instance (XCMP_VCTRL="vfix"), so that a deck can break the loop where it
    needs to while keeping the instance order.
    """
    lines = []
    for name, pins, cell in INSTANCES:
        _, ports = PORTS[cell]
        nodes = []
        for port, net in zip(ports, pins):
            default = "0" if net == "VSS" else net.lower()
            nodes.append(nets.get(f"{name}_{port}", nets.get(net.lower(), default)))
        lines.append(f"{name} {' '.join(nodes)} {cell}")
    return "\n".join(lines) + "\n"


# Each cell's ports as its subcircuit line gives them.
PORTS = {
    "homir_bias": ("homir_bias", ("IBIAS", "NBIAS", "PBIAS", "VDD", "VSS")),
    "homir_arms": ("homir_arms", ("VA", "VDD", "VSS")),
    "homir_vafilter": ("homir_vafilter", ("VA", "VSS")),
    "homir_switch": ("homir_switch", ("SW", "PH", "PHB", "PRE", "PREB", "VPRE", "VDD", "VSS")),
    "homir_prebuf": ("homir_prebuf", ("SNS", "VPRE", "FB", "PRE", "NBIAS", "VDD", "VSS")),
    "homir_amp": ("homir_amp", ("INP", "INN", "OUT", "CHI", "CLO", "NBIAS", "PBIAS", "VDD", "VSS")),
    "homir_comp": ("homir_comp", ("INP", "INN", "OUT", "NBIAS", "PBIAS", "VDD", "VSS")),
    "homir_driver": ("homir_driver", ("IN", "PH", "PHB", "PWM", "PRE", "PREB", "VDD", "VSS")),
    "homir_divider": ("homir_divider", ("VHI", "VLO", "VDD", "VSS")),
    "homir_twg": ("homir_twg", ("VHI", "VLO", "TRIV", "TRI", "NBIAS", "PBIAS", "VDD", "VSS")),
    "homir_clampref": ("homir_clampref", ("CHI", "CLO", "VDD", "VSS")),
}


def includes(netlist=None, header=None):
    """The kit and the cells: the sign-off's header and leaf netlist, and the project's parents of them."""
    header = header or os.environ["SIGNOFF_HEADER"]
    netlist = netlist or os.environ["SIGNOFF_NETLIST"]
    files = [header, netlist] + [str(ROOT / "spice" / f"{name}.spice") for name in PARENTS]
    return "".join(f'.include "{path}"\n' for path in files)
