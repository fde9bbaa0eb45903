import math
from dataclasses import dataclass


class FoldError(Exception):
    pass


@dataclass(frozen=True)
class Finger:
    device: str
    index: int
    kind: str           # nmos or pmos
    model: str
    gate: str
    source: str
    drain: str
    body: str
    width: float
    length: float

    @property
    def name(self):
        return f"{self.device}.{self.index}"


def finger_count(width, largest, preset=1):
    return max(preset, math.ceil(width / largest - 1e-9))


def fold(device, slice_):
    rules = slice_.rules
    largest = slice_.n_finger if device.kind == "nmos" else slice_.p_finger
    if device.length < rules["Gat.a"] - 1e-9:
        raise FoldError(f"{device.name}: l = {device.length} um is under Gat.a")
    if device.length > slice_.longest_gate + 1e-9:
        raise FoldError(f"{device.name}: l = {device.length} um does not fit the slice's gate pitch "
                        f"(at most {slice_.longest_gate} um)")

    count = finger_count(device.width, largest, device.fingers)
    width = rules.snap_down(device.width / count + rules.grid / 2)
    if width > largest + 1e-9:
        width = rules.snap_down(largest)
    narrowest = rules["Cnt.a"] + 2 * rules["Cnt.c"]
    if width < narrowest - 1e-9:
        raise FoldError(f"{device.name}: fingers of {width} um cannot hold a contact (at least {narrowest} um)")
    return [Finger(device.name, index, device.kind, device.model, device.gate, device.source, device.drain,
                   device.body, width, device.length) for index in range(count)]


def fold_all(devices, slice_):
    fingers = []
    for device in devices:
        fingers += fold(device, slice_)
    return fingers
