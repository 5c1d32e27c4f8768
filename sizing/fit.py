from functools import lru_cache

import numpy as np
from scipy.interpolate import CubicSpline, RectBivariateSpline
from scipy.optimize import brentq

from . import SizingError
from .data import read_caps, read_sweep
from .sweep import DEVICES, VGS_STEP

LOG_QUANTITIES = ("ids", "gm", "gds", "gmbs")
LINEAR_QUANTITIES = ("cgg", "cgs", "cgd", "cdb", "csb", "cbc")
WIDTH_SCALED = LOG_QUANTITIES + LINEAR_QUANTITIES
QUANTITIES = LOG_QUANTITIES + LINEAR_QUANTITIES + ("vdsat",)

# every other VGS step is fitted, the steps in between are held out
FIT_VGS_STEP = 2 * VGS_STEP
VGS_MIN_LOG = 0.3
VDS_MIN_LOG = 0.05
LOG_TOLERANCE = 1e-3
LINEAR_TOLERANCE = 2e-3


def is_fit_vgs(vgs):
    return np.abs(vgs / FIT_VGS_STEP - np.round(vgs / FIT_VGS_STEP)) < 1e-3


class DeviceFit:
    """Piecewise cubic fits of one device at one corner, per um of width.

    Each (W, L, VSB) plane of the sweep gets a smoothing bicubic spline in VGS and VDS. Across L
    the planes are joined by a cubic spline in log L, across VSB by a cubic spline in VSB, and
    across finger width by straight lines in 1/W.
    """

    def __init__(self, table, device_name):
        self.device = DEVICES[device_name]
        lengths = np.unique(table["l"])
        self.lengths = np.array([l for l in self.device.fit_lengths if np.any(np.isclose(lengths, l))])
        if len(self.lengths) < len(self.device.fit_lengths):
            raise SizingError(f"{device_name}: sweep lacks some of the fitted lengths")
        self.vsb_planes = np.unique(np.round(table["vsb"], 6))
        self.widths = np.unique(np.round(table["w"], 6))
        self.splines = {}
        self.bounds = {}
        fit_rows = np.flatnonzero(is_fit_vgs(table["vgs"]))
        planes = {}
        keys = zip(np.round(table["w"][fit_rows], 6), np.round(table["vsb"][fit_rows], 6),
                   np.round(table["l"][fit_rows], 6))
        for row, key in zip(fit_rows, keys):
            planes.setdefault(key, []).append(row)
        for width in self.widths:
            for vsb in self.vsb_planes:
                for length in self.lengths:
                    rows = np.array(planes.get((width, vsb, round(float(length), 6)), []), int)
                    if len(rows) == 0:
                        raise SizingError(f"{device_name}: sweep lacks W = {width:g} um, "
                                          f"L = {length:g} um, VSB = {vsb:g} V")
                    for quantity in QUANTITIES:
                        self.splines[(width, vsb, length, quantity)] = self._fit_plane(
                            table, rows, quantity, width)

    def _fit_plane(self, table, rows, quantity, width):
        vgs = table["vgs"][rows]
        vds = table["vds"][rows]
        values = table[quantity][rows]
        if quantity in WIDTH_SCALED:
            values = values / width
        if quantity in LOG_QUANTITIES:
            keep = (vgs >= VGS_MIN_LOG - 1e-9) & (vds >= VDS_MIN_LOG - 1e-9)
            vgs, vds, values = vgs[keep], vds[keep], np.log10(np.maximum(values[keep], 1e-30))
            tolerance = LOG_TOLERANCE
        else:
            tolerance = LINEAR_TOLERANCE * max(np.max(np.abs(values)), 1e-30)
        grid_vgs = np.unique(vgs)
        grid_vds = np.unique(vds)
        if len(grid_vgs) * len(grid_vds) != len(values):
            raise SizingError(f"{self.device.name}: sweep grid has gaps for {quantity}")
        order = np.lexsort((vds, vgs))
        z = values[order].reshape(len(grid_vgs), len(grid_vds))
        smoothing = z.size * tolerance ** 2
        self.bounds[quantity] = (grid_vgs[0], grid_vgs[-1], grid_vds[0], grid_vds[-1])
        return RectBivariateSpline(grid_vgs, grid_vds, z, kx=3, ky=3, s=smoothing)

    def _check_range(self, length, vsb):
        if not self.lengths[0] - 1e-9 <= length <= self.lengths[-1] + 1e-9:
            raise SizingError(f"{self.device.name}: L = {length} um outside the fitted range")
        if not self.vsb_planes[0] - 1e-9 <= vsb <= self.vsb_planes[-1] + 1e-9:
            raise SizingError(f"{self.device.name}: VSB = {vsb} V outside the fitted range")

    def width_weights(self, width):
        """Swept widths and their weights for a finger of the given width (widest if None)."""
        if width is None or width >= self.widths[-1]:
            return [(self.widths[-1], 1.0)]
        if width <= self.widths[0]:
            return [(self.widths[0], 1.0)]
        upper = int(np.searchsorted(self.widths, width))
        narrow, wide = self.widths[upper - 1], self.widths[upper]
        share = (1 / narrow - 1 / width) / (1 / narrow - 1 / wide)
        return [(narrow, 1.0 - share), (wide, share)]

    def per_um(self, quantity, length, vgs, vds, vsb=0.0, width=None):
        """Fitted quantity per um of width (or in volts), vectorised over VGS and VDS.

        width is the finger width, which selects the swept widths to interpolate between.
        """
        self._check_range(length, vsb)
        vgs = np.atleast_1d(np.asarray(vgs, dtype=float))
        vds = np.atleast_1d(np.asarray(vds, dtype=float))
        vgs, vds = np.broadcast_arrays(vgs, vds)
        low_vgs, high_vgs, low_vds, high_vds = self.bounds[quantity]
        x = np.clip(vgs, low_vgs, high_vgs)
        y = np.clip(vds, low_vds, high_vds)

        # planes across L, then across VSB, then across W; a swept L or VSB needs only its own
        lengths = self._nodes_needed(self.lengths, length)
        planes = self._nodes_needed(self.vsb_planes, vsb)
        value = 0.0
        for swept, weight in self.width_weights(width):
            by_vsb = []
            for plane in planes:
                stack = np.array([self.splines[(swept, plane, l, quantity)].ev(x, y)
                                  for l in lengths])
                by_vsb.append(self._across(np.log(lengths), stack, np.log(length)))
            value = value + weight * self._across(planes, np.array(by_vsb), vsb)
        if quantity in LOG_QUANTITIES:
            value = 10.0 ** value
        return value.reshape(vgs.shape)

    @staticmethod
    def _nodes_needed(nodes, at):
        nearest = int(np.argmin(np.abs(nodes - at)))
        return nodes[nearest:nearest + 1] if abs(nodes[nearest] - at) < 1e-9 else nodes

    @staticmethod
    def _across(nodes, stack, at):
        if len(nodes) == 1:
            return stack[0]
        nearest = int(np.argmin(np.abs(nodes - at)))
        if abs(nodes[nearest] - at) < 1e-9:
            return stack[nearest]
        return CubicSpline(nodes, stack, axis=0)(at)

    def value(self, quantity, w, length, vgs, vds, vsb=0.0, finger=None):
        scale = w if quantity in WIDTH_SCALED else 1.0
        result = scale * self.per_um(quantity, length, vgs, vds, vsb, finger)
        return float(result[0]) if result.size == 1 else result

    def vgs_for_current(self, current_per_um, length, vds, vsb=0.0, low=0.3, high=1.8,
                        width=None):
        """VGS at which the device carries the given current per um of width."""
        target = np.log10(current_per_um)

        def error(vgs):
            return np.log10(self.per_um("ids", length, vgs, vds, vsb, width)[0]) - target

        if error(low) > 0 or error(high) < 0:
            raise SizingError(f"{self.device.name}: {current_per_um * 1e6:.3g} uA/um at "
                              f"L = {length} um is outside VGS {low} to {high} V")
        return brentq(error, low, high, xtol=1e-6)

    def vgs_for_gm_id(self, gm_id, length, vds, vsb=0.0, low=0.3, high=1.6, width=None):
        """VGS at which gm/Id has the given value (gm/Id falls as VGS rises)."""
        def error(vgs):
            return (self.per_um("gm", length, vgs, vds, vsb, width)[0]
                    / self.per_um("ids", length, vgs, vds, vsb, width)[0] - gm_id)

        if error(low) < 0 or error(high) > 0:
            raise SizingError(f"{self.device.name}: gm/Id = {gm_id} /V not reached at "
                              f"L = {length} um")
        return brentq(error, low, high, xtol=1e-6)


@lru_cache(maxsize=None)
def load_fit(folder, device, corner):
    return DeviceFit(read_sweep(folder, device, corner), device)


class CapTable:
    """Capacitance of each swept capacitor device against its node voltage, per um of width."""

    def __init__(self, table):
        self.curves = {}
        keys = zip(table["polarity"], np.round(table["l"], 6))
        groups = {}
        for row, key in enumerate(keys):
            groups.setdefault((int(round(key[0])), float(key[1])), []).append(row)
        for key, rows in groups.items():
            rows = np.array(rows)
            order = np.argsort(table["v"][rows])
            voltage = table["v"][rows][order]
            if len(voltage) < 4 or np.any(np.diff(voltage) <= 0):
                raise SizingError(f"capacitor table: too few or repeated voltages for {key}")
            per_um = table["c"][rows][order] / table["w"][rows][order]
            self.curves[key] = CubicSpline(voltage, per_um)
            self.curves[key].span = (voltage[0], voltage[-1])

    def value(self, model, length, width, voltage):
        key = (DEVICES[model].polarity, round(float(length), 6))
        if key not in self.curves:
            raise SizingError(f"no capacitor sweep of {model} at L = {length} um")
        curve = self.curves[key]
        low, high = curve.span
        if not low - 1e-9 <= voltage <= high + 1e-9:
            raise SizingError(f"{model} capacitor at {voltage:.3f} V, outside {low} to {high} V")
        return width * float(curve(voltage))


@lru_cache(maxsize=None)
def load_caps(folder, corner):
    return CapTable(read_caps(folder, corner))


def held_out_points(table, device_name, min_current_per_um=1e-6, vds_margin=0.05):
    """Rows of a sweep that the fit never saw, in saturation with at least 1 uA/um."""
    device = DEVICES[device_name]
    held_length = np.zeros_like(table["l"], dtype=bool)
    for length in device.held_lengths:
        held_length |= np.isclose(table["l"], length)
    held_vgs = ~is_fit_vgs(table["vgs"])
    saturated = table["vds"] >= table["vdsat"] + vds_margin
    strong = table["ids"] / table["w"] >= min_current_per_um
    in_range = (table["l"] >= device.fit_lengths[0]) & (table["l"] <= device.fit_lengths[-1])
    return (held_length | held_vgs) & saturated & strong & in_range


def held_out_errors(table, fit, quantities=("gm", "cgs", "gds", "cgd", "ids")):
    """Mean and largest relative error of the fits on the held-out rows."""
    rows = held_out_points(table, fit.device.name)
    if not np.any(rows):
        raise SizingError(f"{fit.device.name}: no held-out points in the sweep")
    results = {}
    groups = {}
    for index in np.flatnonzero(rows):
        key = (round(float(table["l"][index]), 6), round(float(table["vsb"][index]), 6),
               round(float(table["w"][index]), 6))
        groups.setdefault(key, []).append(index)
    for quantity in quantities:
        errors = []
        for (length, vsb, width), indices in groups.items():
            indices = np.array(indices)
            predicted = fit.per_um(quantity, length, table["vgs"][indices],
                                   table["vds"][indices], vsb, width)
            measured = table[quantity][indices] / table["w"][indices]
            errors.append(np.abs(predicted / measured - 1))
        errors = np.concatenate(errors)
        results[quantity] = (float(np.mean(errors)), float(np.max(errors)), len(errors))
    return results
