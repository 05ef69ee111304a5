"""The gm/ID design curve of one device, and the figures that follow from it.

A Curve is one sweep of a table (one length, VDS and VSB, read between the swept points
where need be) as gm/ID, VGS, gds and cgg against the current density ID/(W/L). We interpolate in ln(ID/(W/L)) on the part of the
sweep above the steepest point, where gm/ID falls steadily with density. Below it the
device leaks and the curve turns back.
"""

import math
from dataclasses import dataclass

import numpy

from . import tables


class DesignError(ValueError):
    pass


@dataclass
class Curve:
    device: str
    corner: str
    temp: float
    length: float
    vds: float
    vsb: float
    density: numpy.ndarray
    gm_id: numpy.ndarray
    vgs: numpy.ndarray
    gds_id: numpy.ndarray
    cgg_w: numpy.ndarray
    sid_w: numpy.ndarray

    @classmethod
    def from_device(cls, reader, length, vds, vsb):
        """The curve of a table's device at any length, VDS and VSB that its reader answers for."""
        columns = reader.columns(length, vds, vsb)
        ratio = columns["gm"] / columns["id"]
        start = int(ratio.argmax())
        density = columns["id"][start:] * length
        if (numpy.diff(density) <= 0).any():
            raise DesignError(f"{reader.where()}: ID does not rise with VGS at l {length:g} um, vds {vds:g} V, vsb {vsb:g} V")
        noise = numpy.stack([columns[name][start:] for name in ("sid_100hz", "sid_1khz", "sid_10khz")], axis=1)
        return cls(reader.name, reader.corner, reader.temp, length, vds, vsb, density, ratio[start:],
                   columns["vgs"][start:], columns["gds"][start:] / columns["id"][start:], columns["cgg"][start:], noise)

    @classmethod
    def from_table(cls, table, length, vds, vsb):
        return cls.from_device(tables.Device(table), length, vds, vsb)

    def _at(self, density, values):
        if not self.density[0] <= density <= self.density[-1]:
            raise DesignError(f"{self.device} at {self.corner}, l {self.length:g} um: ID/(W/L) of {density:.3g} A is "
                              f"outside the table ({self.density[0]:.3g} to {self.density[-1]:.3g} A)")
        return float(numpy.interp(math.log(density), numpy.log(self.density), values))

    def gm_id_at(self, density):
        return self._at(density, self.gm_id)

    def vgs_at(self, density):
        return self._at(density, self.vgs)

    def early_voltage_at(self, density):
        return 1 / self._at(density, self.gds_id)

    def density_at(self, ratio):
        """The ID/(W/L) at which gm/ID falls to the given value."""
        if not self.gm_id[-1] <= ratio <= self.gm_id[0]:
            raise DesignError(f"{self.device} at {self.corner}, l {self.length:g} um: gm/ID of {ratio:.3g} /V is "
                              f"outside the table ({self.gm_id[-1]:.3g} to {self.gm_id[0]:.3g} /V)")
        return float(numpy.exp(numpy.interp(ratio, self.gm_id[::-1], numpy.log(self.density)[::-1])))


def intrinsic_gain(gm_id, early_voltage):
    """A0 = gm/gds = (gm/ID)·VA."""
    return gm_id * early_voltage


def transit_frequency(gm, capacitance):
    return gm / (2 * math.pi * capacitance)
