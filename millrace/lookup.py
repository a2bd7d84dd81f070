# -----------------------------------------------------------------------------
# lookup.py                      Table lookups over whole populations
# -----------------------------------------------------------------------------

import numpy as np

from . import MillraceError, gmid

TINY = 1e-30

# Newton steps of the VGS solve, counted and never timed
SOLVE_STEPS = 12


def _uniform_stencil(values, sweep, label, name):
    """First node and four Lagrange weights on a uniform axis, for arrays of points."""
    nodes = sweep.values
    low, high, step = nodes[0], nodes[-1], sweep.step
    values = np.asarray(values, float)
    outside = (values < low - gmid.EDGE) | (values > high + gmid.EDGE) | ~np.isfinite(values)
    if np.any(outside):
        bad = values[outside].flat[0]
        raise MillraceError(f"{label}: {name} = {bad:g} V is outside the table grid ({low:g} to {high:g} V)")
    position = (np.clip(values, low, high) - low) / step
    interval = np.clip(np.floor(position).astype(int), 0, len(nodes) - 2)
    first = np.clip(interval - 1, 0, len(nodes) - 4)
    u = position - first
    weights = np.stack([-(u - 1) * (u - 2) * (u - 3) / 6,
                        u * (u - 2) * (u - 3) / 2,
                        -u * (u - 1) * (u - 3) / 2,
                        u * (u - 1) * (u - 2) / 6], axis=-1)
    return first, weights


class Device:
    """Lookups of one device over several tables at arrays of geometry and bias.

    Each point names its table by index (one table for each corner). Lengths
    and finger widths must be grid nodes, so only VSB, VDS and VGS are
    interpolated, with the four-point cubic of the scalar lookup.
    """

    def __init__(self, tables):
        self.tables = list(tables)
        if not self.tables:
            raise MillraceError("a device lookup needs at least one table")
        self.grid = self.tables[0].grid
        self.label = " / ".join(table.label for table in self.tables) if len(self.tables) < 3 \
            else f"{self.tables[0].device} tables"
        self._values = {}
        self._logs = {}

    def _array(self, quantity):
        if quantity not in self._values:
            values = np.stack([np.asarray(table.array(quantity), np.float32) for table in self.tables])
            self._values[quantity] = values.ravel()
            if quantity in gmid.LOGARITHMIC:
                self._logs[quantity] = np.log(np.maximum(values, TINY)).astype(np.float32).ravel()
        return self._values[quantity]

    def index(self, w, l):
        """Grid indices of finger widths and lengths, which must be nodes."""
        indices = []
        for name, values, nodes in (("W", w, self.grid.widths), ("L", l, self.grid.lengths)):
            values = np.asarray(values, float)
            nodes = np.asarray(nodes)
            match = np.abs(values[..., None] - nodes) <= 1e-6
            if not np.all(match.any(axis=-1)):
                bad = values[~match.any(axis=-1)].flat[0]
                raise MillraceError(f"{self.label}: {name} = {bad:g} um is not a node of the table "
                                    f"({', '.join(f'{node:g}' for node in nodes)} um)")
            indices.append(np.argmax(match, axis=-1))
        return tuple(indices)

    def at(self, quantities, *, w, l, vgs, vds, vsb, nf=1, table=0):
        """Quantities of one finger times nf, broadcast over every argument."""
        vgs, vds, vsb, w, l, nf, table = np.broadcast_arrays(*(np.asarray(value, float)
                                                               for value in (vgs, vds, vsb, w, l, nf, table)))
        shape = vgs.shape
        wi, li = self.index(w.ravel(), l.ravel())
        g0, gw = _uniform_stencil(vgs.ravel(), self.grid.vgs, self.label, "VGS")
        d0, dw = _uniform_stencil(vds.ravel(), self.grid.vds, self.label, "VDS")
        s0, sw = _uniform_stencil(vsb.ravel(), self.grid.vsb, self.label, "VSB")

        # one flat index and one weight for each of the 64 stencil points
        dims = (len(self.tables),) + self.grid.shape()
        base = np.ravel_multi_index((table.ravel().astype(int), wi, li, s0, d0, g0), dims)
        index = base[:, None] + self._offsets(dims)
        weights = (sw[:, :, None, None] * dw[:, None, :, None] * gw[:, None, None, :]).reshape(-1, 64)

        results = {}
        for name in quantities:
            key = gmid.EXTENSIVE.get(name, gmid.INTENSIVE.get(name))
            if key is None:
                raise MillraceError(f"unknown table quantity '{name}'")
            block = self._array(key)[index].astype(float)
            plain = np.einsum("nk,nk->n", weights, block)
            if key in gmid.LOGARITHMIC:
                positive = np.all(block > 0, axis=1)
                logs = np.einsum("nk,nk->n", weights, self._logs[key][index])
                plain = np.where(positive, np.exp(logs), plain)
            if name in gmid.EXTENSIVE:
                plain = plain * nf.ravel()
            results[name] = plain.reshape(shape)
        return results

    @staticmethod
    def _offsets(dims):
        four = np.arange(4)
        strides = np.cumprod((1,) + dims[::-1])[::-1][1:]
        return (four[:, None, None] * strides[-3] + four[None, :, None] * strides[-2]
                + four[None, None, :] * strides[-1]).ravel()

    def _log_rows(self, w, l, vsb, table, vds=None):
        """log ID over every VGS node, at VDS (or with VDS equal to VGS) and VSB, (points, nodes)."""
        grid = self.grid
        wi, li = self.index(w, l)
        s0, sw = _uniform_stencil(vsb, grid.vsb, self.label, "VSB")
        count = len(grid.vgs.values)
        if vds is None:
            if "diode" not in self._values:
                self._values["diode"] = self._diode_logs()
            dims = (len(self.tables), len(grid.widths), len(grid.lengths), len(grid.vsb.values), count)
            base = np.ravel_multi_index((table, wi, li, s0, np.zeros_like(s0)), dims)
            index = base[:, None, None] + (np.arange(4) * count)[None, :, None] + np.arange(count)
            return np.einsum("na,nag->ng", sw, self._values["diode"][index])
        d0, dw = _uniform_stencil(vds, grid.vds, self.label, "VDS")
        self._array("id")
        dims = (len(self.tables),) + grid.shape()
        base = np.ravel_multi_index((table, wi, li, s0, d0, np.zeros_like(s0)), dims)
        strides = np.cumprod((1,) + dims[::-1])[::-1][1:]
        offsets = (np.arange(4)[:, None] * strides[-3] + np.arange(4)[None, :] * strides[-2]).ravel()
        index = base[:, None, None] + offsets[None, :, None] + np.arange(count)
        weights = (sw[:, :, None] * dw[:, None, :]).reshape(-1, 16)
        return np.einsum("nk,nkg->ng", weights, self._logs["id"][index])

    def _diode_logs(self):
        """log ID with VDS equal to VGS at every VGS node, (tables, W, L, VSB, VGS), flattened."""
        grid = self.grid
        self._array("id")
        logs = self._logs["id"].reshape((len(self.tables),) + grid.shape())
        d0, dw = _uniform_stencil(grid.vgs.values, grid.vds, self.label, "VDS")
        count = len(grid.vgs.values)
        rows = np.zeros(logs.shape[:-2] + (count,))
        for g in range(count):
            rows[..., g] = np.tensordot(logs[..., d0[g]:d0[g] + 4, g], dw[g], axes=([-1], [0]))
        return rows.ravel()

    def vgs_for(self, current, *, w, l, vds=None, vsb=0.0, nf=1, diode=False, start=None, table=0,
                steps=SOLVE_STEPS):
        """VGS at which the device carries a current, at VDS or diode-connected.

        log ID is laid out over every VGS node of the grid, the crossing node
        pair is found, and Newton steps on the local cubic finish the solve.
        A current beyond the ends of the grid leaves VGS at that end. start
        and steps are accepted for callers that iterate, and not needed.
        """
        current = np.asarray(current, float)
        if np.any(~np.isfinite(current)) or np.any(current <= 0):
            raise MillraceError(f"{self.label}: a VGS solve asks for a current that is not above zero")
        arrays = [current, w, l, vsb, nf, table] + ([] if diode else [vds])
        arrays = np.broadcast_arrays(*(np.asarray(value, float) for value in arrays))
        shape = arrays[0].shape
        flat = [array.ravel() for array in arrays]
        current, w, l, vsb, nf, table = flat[:6]
        rows = self._log_rows(w, l, vsb, table.astype(int), None if diode else flat[6])

        # crossing interval on the node rows, then the cubic through four nodes
        nodes = self.grid.vgs.values
        step = self.grid.vgs.step
        target = np.log(current / nf)
        below = np.sum(rows < target[:, None], axis=1)
        interval = np.clip(below - 1, 0, len(nodes) - 2)
        first = np.clip(interval - 1, 0, len(nodes) - 4)
        values = np.take_along_axis(rows, first[:, None] + np.arange(4), axis=1)
        u = np.clip((target - values[np.arange(len(first)), interval - first])
                    / np.maximum(np.diff(values, axis=1)[np.arange(len(first)), interval - first], 1e-12), 0, 1)
        u = u + (interval - first)
        for _ in range(4):
            basis = np.stack([-(u - 1) * (u - 2) * (u - 3) / 6, u * (u - 2) * (u - 3) / 2,
                              -u * (u - 1) * (u - 3) / 2, u * (u - 1) * (u - 2) / 6], axis=1)
            slope = np.stack([-(3 * u ** 2 - 12 * u + 11) / 6, (3 * u ** 2 - 10 * u + 6) / 2,
                              -(3 * u ** 2 - 8 * u + 3) / 2, (3 * u ** 2 - 6 * u + 2) / 6], axis=1)
            error = np.sum(basis * values, axis=1) - target
            u = u - error / np.maximum(np.sum(slope * values, axis=1), 1e-9)
            u = np.clip(u, interval - first, interval - first + 1)
        vgs = nodes[first] + u * step
        return vgs.reshape(shape)

    def refine(self, vgs, current, *, w, l, vds, vsb, nf=1, table=0, steps=2):
        """Newton steps on log ID from a VGS near the solution, at a fixed VDS."""
        target = np.log(np.asarray(current, float))
        for _ in range(steps):
            found = self.at(("ID", "GM"), w=w, l=l, vgs=vgs, vds=vds, vsb=vsb, nf=nf, table=table)
            slope = found["GM"] / np.maximum(found["ID"], TINY)
            step = (target - np.log(np.maximum(found["ID"], TINY))) / np.maximum(slope, 1e-3)
            vgs = np.clip(vgs + np.clip(step, -0.1, 0.1), self.grid.vgs.values[0], self.grid.vgs.values[-1])
        return vgs

    # -- noise ----------------------------------------------------------------

    def noise_terms(self, *, w, l, vgs, nf=1, table=0):
        """Gate-referred noise as S(f) = thermal + flicker / f^exponent, in V^2/Hz.

        The noise grid holds one VDS and VSB, so VGS should be the gate
        voltage that carries the device's current at that bias. With three
        noise frequencies the exponent is fitted, since a short device's
        flicker falls more slowly than 1/f. With two it is taken as 1.
        """
        vgs, w, l, nf, table = np.broadcast_arrays(*(np.asarray(value, float) for value in (vgs, w, l, nf, table)))
        shape = vgs.shape
        wi, li = self.index(w.ravel(), l.ravel())
        g0, gw = _uniform_stencil(vgs.ravel(), self.grid.noise_vgs, self.label, "VGS of the noise grid")
        dims = (len(self.tables),) + self.grid.noise_shape()
        index = np.ravel_multi_index((table.ravel().astype(int), wi, li, g0), dims)[:, None] + np.arange(4)

        frequencies = self.grid.noise_freq
        densities = []
        for key in gmid.NOISE_KEYS[:len(frequencies)]:
            if key not in self._values:
                values = np.stack([np.asarray(table_.array(key), float) for table_ in self.tables])
                self._values[key] = np.log(np.maximum(values, TINY)).ravel()
            densities.append(np.exp(np.einsum("nk,nk->n", gw, self._values[key][index])) / nf.ravel())

        if len(frequencies) == 2:
            (low, high), (s_low, s_high) = frequencies, densities
            exponent = np.ones_like(s_low)
            flicker = (s_low - s_high) / (1 / low - 1 / high)
            thermal = s_high - flicker / high
        else:
            (low, middle, high), (s_low, s_middle, s_high) = frequencies[:3], densities[:3]
            thermal = s_high.copy()
            for _ in range(6):
                at_low = np.maximum(s_low - thermal, s_low * 1e-6)
                at_middle = np.maximum(s_middle - thermal, s_middle * 1e-6)
                exponent = np.log(at_low / at_middle) / np.log(middle / low)
                thermal = np.maximum(s_high - at_middle * (middle / high) ** exponent, 0.0)
            flicker = at_middle * middle ** exponent
        return thermal.reshape(shape), flicker.reshape(shape), exponent.reshape(shape)

    # -- triode block ---------------------------------------------------------

    def triode_current(self, *, w, l, vgs, vds, vsb=0.0, nf=1, table=0):
        """Signed ID and its slopes along VGS and VDS in the pfet triode block.

        As in gmid.Table.triode, ID / VDS is interpolated as a logarithm on
        the side of 0 V where VDS lies, and the slopes are those of the
        interpolated current, so they hold at the terminals.
        """
        vgs, vds, vsb, w, l, nf, table = np.broadcast_arrays(*(np.asarray(value, float)
                                                               for value in (vgs, vds, vsb, w, l, nf, table)))
        shape = vgs.shape
        triode = self.grid.triode
        if triode is None or not self.tables[0].has_triode:
            raise MillraceError(f"{self.label}: only the pfet tables hold a triode block")
        if "triode" not in self._values:
            ratio = np.stack([table_._conductance() for table_ in self.tables])
            self._values["triode"] = np.log(np.maximum(ratio, TINY)).ravel()

        wi = self.index(w.ravel(), np.full(w.size, self.grid.lengths[0]))[0]
        lengths = np.asarray(triode.lengths)
        match = np.abs(l.ravel()[:, None] - lengths) <= 1e-6
        if not np.all(match.any(axis=1)):
            bad = l.ravel()[~match.any(axis=1)][0]
            raise MillraceError(f"{self.label}: L = {bad:g} um is not a length of the triode block")
        li = np.argmax(match, axis=1)
        g0, gw = _uniform_stencil(vgs.ravel(), triode.vgs, self.label, "VGS of the triode block")
        s0, sw = _uniform_stencil(vsb.ravel(), triode.vsb, self.label, "VSB of the triode block")
        gd = _slope_weights(vgs.ravel(), g0, triode.vgs)

        # VDS on its own side of zero
        nodes = triode.vds.values
        zero = int(np.argmin(np.abs(nodes)))
        points = vds.ravel()
        if np.any(points < nodes[0] - gmid.EDGE) or np.any(points > nodes[-1] + gmid.EDGE):
            bad = points[(points < nodes[0]) | (points > nodes[-1])][0]
            raise MillraceError(f"{self.label}: VDS = {bad:g} V is outside the triode block "
                                f"({nodes[0]:g} to {nodes[-1]:g} V)")
        negative = points < 0
        offset = np.where(negative, 0, zero)
        side = zero + 1
        position = np.clip((points - nodes[offset]) / triode.vds.step, 0, side - 1)
        interval = np.clip(np.floor(position).astype(int), 0, side - 2)
        first = np.clip(interval - 1, 0, side - 4)
        u = position - first
        dw = _basis(u)
        dd = _basis_slope(u) / triode.vds.step
        d0 = offset + first

        dims = (len(self.tables),) + triode.shape(self.grid.widths)
        base = np.ravel_multi_index((table.ravel().astype(int), wi, li, s0, d0, g0), dims)
        strides = np.cumprod((1,) + dims[::-1])[::-1][1:]
        four = np.arange(4)
        offsets = (four[:, None, None] * strides[-3] + four[None, :, None] * strides[-2]
                   + four[None, None, :] * strides[-1]).ravel()
        logs = self._values["triode"][base[:, None] + offsets].reshape(-1, 4, 4, 4)

        level = np.einsum("na,nb,nc,nabc->n", sw, dw, gw, logs)
        along_vgs = np.einsum("na,nb,nc,nabc->n", sw, dw, gd, logs)
        along_vds = np.einsum("na,nb,nc,nabc->n", sw, dd, gw, logs)
        ratio = np.exp(level) * nf.ravel()
        current = points * ratio
        gm = points * ratio * along_vgs
        gds = ratio + points * ratio * along_vds
        return current.reshape(shape), gm.reshape(shape), gds.reshape(shape)


def _basis(u):
    return np.stack([-(u - 1) * (u - 2) * (u - 3) / 6, u * (u - 2) * (u - 3) / 2,
                     -u * (u - 1) * (u - 3) / 2, u * (u - 1) * (u - 2) / 6], axis=-1)


def _basis_slope(u):
    return np.stack([-(3 * u ** 2 - 12 * u + 11) / 6, (3 * u ** 2 - 10 * u + 6) / 2,
                     -(3 * u ** 2 - 8 * u + 3) / 2, (3 * u ** 2 - 6 * u + 2) / 6], axis=-1)


def _slope_weights(values, first, sweep):
    """Weights of d/dx of the four-point stencil on a uniform axis."""
    position = (np.clip(values, sweep.values[0], sweep.values[-1]) - sweep.values[0]) / sweep.step
    return _basis_slope(position - first) / sweep.step
