import dataclasses

import klayout.db as db

from blemra import tech
from blemra.prim import draw


@dataclasses.dataclass
class Device:
    name: str
    width: float
    left: str  # net on the left source or drain
    gate: str
    right: str
    x: float = 0.0  # origin of the PCell, um
    y: float = 0.0
    shape: dict = dataclasses.field(default_factory=dict)

    @property
    def length(self):
        return self.shape["length"]

    @property
    def gate_x(self):
        return self.x + sum(self.shape["gate"]) / 2

    def gate_box(self):
        x0, x1 = self.shape["gate"]
        y0, y1 = self.shape["poly"]
        return db.DBox(self.x + x0, self.y + y0, self.x + x1, self.y + y1)

    def channel(self):
        y0, y1 = self.shape["channel"]
        return self.y + y0, self.y + y1

    def column(self, side):
        """The Metal1 strip over the left or right source and drain contacts, as the PCell draws it."""
        x0, x1 = self.shape["columns"][0 if side == "left" else 1]
        y0, y1 = self.shape["metal"]
        return db.DBox(self.x + x0, self.y + y0, self.x + x1, self.y + y1)

    def activ(self):
        return db.DBox(self.x, self.y, self.x + self.length, self.y + self.shape["height"])

    def net(self, side):
        return self.left if side == "left" else self.right


class MosStack:
    """Devices in a row, left to right, centred on the line y.

    devices: (name, width_um, left_net, gate_net, right_net). Neighbours share a source or drain pad when the
    nets meet and the widths are equal; otherwise they stand ACT_SPACE apart, and meeting nets get a Metal1
    bridge between their columns.
    """

    def __init__(self, kind, devices, x=0.0, y=0.0, gate_length=tech.GAT_WIDTH, gap=tech.ACT_SPACE):
        if kind not in ("nmos", "pmos"):
            raise ValueError(f"kind must be nmos or pmos, not {kind!r}")
        if not devices:
            raise ValueError("a MosStack needs at least one device")
        self.kind = kind
        self.gate_length = gate_length
        self.devices = []
        self.bridges = []
        cursor = x
        for index, (name, width, left, gate, right) in enumerate(devices):
            shape = tech.footprint(width, gate_length)
            device = Device(name, width, left, gate, right, shape=shape)
            if index:
                before = self.devices[-1]
                if self.shared(before, device):
                    cursor -= tech.PAD
                else:
                    cursor += gap
            device.x = round(cursor, 3)
            device.y = round(y - shape["height"] / 2, 3)
            cursor = device.x + device.length
            if index and not self.shared(self.devices[-1], device) and self.devices[-1].right == device.left:
                self.bridges.append((self.devices[-1], device))
            self.devices.append(device)

    @staticmethod
    def shared(before, after):
        return before.right == after.left and abs(before.width - after.width) < 1e-9

    def __getitem__(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(name)

    @property
    def left(self):
        return self.devices[0].x

    @property
    def right(self):
        return self.devices[-1].x + self.devices[-1].length

    def bbox(self):
        return sum((device.activ() for device in self.devices), db.DBox())

    def draw(self, cell, pcells=True):
        """Place the PCells (needs klayout -zz -r with the kit's library) and draw the bridges."""
        if pcells:
            layout = cell.layout()
            for device in self.devices:
                params = {"w": f"{device.width:g}u", "l": f"{self.gate_length:g}u", "ng": "1"}
                master = layout.create_cell(self.kind, tech.PCELL_LIBRARY, params)
                if master is None:
                    raise RuntimeError(f"the PCell library {tech.PCELL_LIBRARY} is not registered; "
                                       "run under klayout -zz -r with KLAYOUT_PATH set to the kit's klayout folder")
                cell.insert(db.DCellInstArray(master.cell_index(), db.DTrans(db.DVector(device.x, device.y))))
        for before, after in self.bridges:
            bridge = self.bridge_box(before, after)
            draw.box(cell, tech.METAL1, bridge.left, bridge.bottom, bridge.right, bridge.top)
        return self

    @staticmethod
    def bridge_box(before, after):
        """The Metal1 joining two set-apart devices, as high as the shorter of the two columns it meets."""
        left, right = before.column("right"), after.column("left")
        y0, y1 = max(left.bottom, right.bottom), min(left.top, right.top)
        middle = (y0 + y1) / 2
        half = max(tech.M1_WIDTH, y1 - y0) / 2
        return db.DBox(left.left, middle - half, right.right, middle + half)
