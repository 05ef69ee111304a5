"""The kit transistors that Tubrel sizes and lays out, with the bins their models cover."""

from dataclasses import dataclass

PREFIX = "sky130_fd_pr__"


@dataclass(frozen=True)
class Device:
    name: str
    polarity: str
    thick: bool
    least_l: float
    most_l: float
    least_finger: float
    most_finger: float

    @property
    def model(self):
        return PREFIX + self.name

    def outside_bins(self, l, finger):
        """The reason a finger of this size has no model, or None where the bins cover it."""
        if not self.least_l <= l <= self.most_l:
            return f"l = {l:g} um is outside the {self.name} model bins ({self.least_l:g} to {self.most_l:g} um)"
        if not self.least_finger <= finger <= self.most_finger:
            return (
                f"finger width w/nf = {finger:g} um is outside the {self.name} model bins "
                f"({self.least_finger:g} to {self.most_finger:g} um)"
            )
        return None


# Lengths and finger widths in um, checked per finger as ngspice bins them under ngbehavior=hsa
DEVICES = {
    device.name: device
    for device in (
        Device("nfet_01v8_lvt", "n", False, 0.15, 20.0, 0.42, 100.0),
        Device("pfet_01v8_lvt", "p", False, 0.35, 20.0, 0.42, 100.0),
        Device("nfet_03v3_nvt", "n", True, 0.5, 0.9, 0.42, 100.0),
    )
}

MODELS = {device.model: device for device in DEVICES.values()}
