# ---------------------------------------------------------------------------
# sheet.py  xschem sheet writer for the leaf-cell generators
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
HEAD = "v {xschem version=3.4.6 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}"
WIRE = "\\{cwire*cscale\\}"
SYMBOLS = {"pmos": "pfet", "nmos": "nfet"}


def output_folder():
    return Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "xschem"


class Sheet:
    # The reason offset and the drain-or-gate label order differ between
    # generators. They are parameters so that committed sheets regenerate unchanged.
    def __init__(self, cell, title, stamp, x, y, reason=(60, 40, 0.15), reason_first=False, drain_first=False):
        self.cell = cell
        self.lines = [HEAD]
        self.labels = 0
        self.pins = 0
        self.reason_offset = reason
        self.reason_first = reason_first
        self.drain_first = drain_first
        self.text(x, y, title, 0.3)
        self.text(x, y - 40, stamp, 0.15)

    def text(self, x, y, body, size=0.15):
        self.lines.append(f"T {{{body}}} {x} {y} 0 0 {size} {size} {{}}")

    def reason(self, x, y, body):
        across, down, size = self.reason_offset
        self.text(x + across, y + down, body, size)

    def label(self, x, y, net, flip=0):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {int(flip)} {{name=l{self.labels} lab={net}}}")

    # ports
    def pin(self, kind, net, x, y):
        self.pins += 1
        self.lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p{self.pins} lab={net}}}")

    def ports(self, ports, x, y):
        for index, (kind, net) in enumerate(ports):
            self.pin(kind, net, x, y + 40 * index)

    # devices
    def device(self, x, y, name, model, nfin, drain, gate, source, bulk, reason):
        symbol = SYMBOLS.get(model.split("_")[0])
        if symbol is None:
            raise ValueError(f"{self.cell}: {name} has an unknown model {model}")
        if self.reason_first:
            self.reason(x, y, reason)
        self.lines.append(f"C {{asap7/{symbol}.sym}} {x} {y} 0 0 {{name={name} model={model} nfin={nfin}}}")
        if self.drain_first:
            self.label(x + 20, y - 30, drain, 1)
            self.label(x - 20, y, gate)
        else:
            self.label(x - 20, y, gate)
            self.label(x + 20, y - 30, drain, 1)
        self.label(x + 20, y + 30, source, 1)
        self.label(x + 20, y, bulk, 1)
        if not self.reason_first:
            self.reason(x, y, reason)

    def two_terminal(self, symbol, x, y, name, value, plus, minus):
        self.lines.append(f'C {{{symbol}.sym}} {x} {y} 0 0 {{name={name} value="{value}" m=1}}')
        self.label(x, y - 30, plus)
        self.label(x, y + 30, minus)

    def capa(self, x, y, name, net, value=WIRE):
        self.two_terminal("capa", x, y, name, value, net, "vss")

    def grid(self, devices, wires, columns, x, y, pitch, wire_pitch):
        across, down = pitch
        for index, device in enumerate(devices):
            self.device(x + across * (index % columns), y + down * (index // columns), *device)

        # wire loads in a row below the devices
        rows = -(-len(devices) // columns)
        for index, net in enumerate(wires):
            self.capa(x + wire_pitch * index, y + down * rows + 60, f"Cw{index + 1}", net)

    def write(self, folder):
        (folder / f"{self.cell}.sch").write_text("\n".join(self.lines) + "\n")
