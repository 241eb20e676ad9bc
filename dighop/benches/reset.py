"""reset bench: output bits that the sequencer's reset leaves unknown, in the RTL and in its netlist."""
import os
import sys

from dighop.benches import logic

TOP = "sequencer_reset"
BENCH = "verif/sequencer_reset.sv"
NETLIST = "build/sequencer/sequencer_hd.v"
CELL_MODELS = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
# The kit's models need FUNCTIONAL to drop their timing checks, and UNIT_DELAY for their delay slot.
CELL_DEFINES = ("FUNCTIONAL", "UNIT_DELAY=#1")


def designs(root, pdk_root):
    """Sources and defines of each design, the bench first so that the netlist takes its timescale."""
    bench = os.path.join(root, BENCH)
    cells = os.path.join(pdk_root, CELL_MODELS)
    return {
        "rtl": ([bench, os.path.join(root, "rtl/sequencer.sv")], ()),
        "gates": ([bench, os.path.join(root, NETLIST), os.path.join(cells, "primitives.v"),
                   os.path.join(cells, "sky130_fd_sc_hd.v")], CELL_DEFINES),
    }


def main(argv=None):
    folder = logic.run_folder(argv, "Sequencer outputs after a reset from unknown states, RTL and gates")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    counts = {}
    try:
        for name, (sources, defines) in designs(logic.ROOT, pdk_root).items():
            if name == "gates" and not os.path.isfile(sources[1]):
                raise RuntimeError(f"{NETLIST} is missing, make synth builds it")
            text = logic.simulate(f"{TOP}_{name}", sources, TOP, folder, defines)
            counts[name] = logic.read_figures(text, ("unknown_outputs",))["unknown_outputs"]
    except (RuntimeError, ValueError) as error:
        sys.exit(f"reset: {error}")
    if any(counts.values()):
        detail = ", ".join(f"{count} in {name}" for name, count in counts.items())
        print(f"reset: unknown output bits {detail}, listed in {folder}", file=sys.stderr)
    print(f"unknown_outputs = {sum(counts.values())}")


if __name__ == "__main__":
    main()
