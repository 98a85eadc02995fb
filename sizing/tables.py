import math
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator
from scipy.optimize import brentq

TABLES = Path(__file__).resolve().parent / "tables"
FLAVOURS = ["nmos_lvt", "pmos_lvt", "nmos_slvt", "pmos_slvt", "nmos_rvt", "pmos_rvt"]
DEVICE_COLUMNS = ["nfin", "vgs_v", "id_ua", "gm_us", "gds_us", "gm_id_per_v", "id_per_fin_ua", "gm_gds", "cgg_ff"]
SWITCH_COLUMNS = ["flavour", "nfin", "vsource_v", "ron_kohm"]
INVERTER_COLUMNS = ["flavour", "nfin", "cload_ff", "tphl_ps", "tplh_ps", "tp_ps", "tfall_ps", "cin_ff"]
ORIGIN_PREFIX = "# made by "


class TableError(ValueError):
    pass


def read_csv(path, columns, text_columns=()):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: table missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3 or not lines[0].startswith(ORIGIN_PREFIX):
        raise TableError(f"{path}: first line must say which command made the table")
    if lines[1].split(",") != columns:
        raise TableError(f"{path}: columns {lines[1]!r}, expected {','.join(columns)!r}")

    table = {name: [] for name in columns}
    for number, line in enumerate(lines[2:], start=3):
        fields = line.split(",")
        if len(fields) != len(columns):
            raise TableError(f"{path}:{number}: {len(fields)} fields, expected {len(columns)}")
        for name, field in zip(columns, fields):
            if name in text_columns:
                table[name].append(field.strip())
                continue
            try:
                value = float(field)
            except ValueError:
                raise TableError(f"{path}:{number}: {name} = {field!r} is not a number") from None
            if not math.isfinite(value):
                raise TableError(f"{path}:{number}: {name} = {field!r} is not finite")
            table[name].append(value)
    return {name: (values if name in text_columns else np.array(values)) for name, values in table.items()}


def interpolate(x, xs, ys, what):
    if not xs[0] <= x <= xs[-1]:
        raise ValueError(f"{what} = {x:.4g} is outside the table ({xs[0]:.4g} to {xs[-1]:.4g})")
    return float(np.interp(x, xs, ys))


class Device:
    """One flavour at l = 21n and vds = vdd/2, per-fin figures interpolated in log(nfin)."""

    def __init__(self, flavour, directory=TABLES):
        if flavour not in FLAVOURS:
            raise TableError(f"unknown flavour {flavour!r}")
        self.flavour = flavour
        self.path = Path(directory) / f"{flavour}.csv"
        table = read_csv(self.path, DEVICE_COLUMNS)

        self.fin_counts = sorted(set(int(n) for n in table["nfin"]))
        self.curves = {}
        for nfin in self.fin_counts:
            rows = table["nfin"] == nfin
            curve = {name: table[name][rows] for name in DEVICE_COLUMNS}
            if len(curve["vgs_v"]) < 10 or np.any(np.diff(curve["vgs_v"]) <= 0):
                raise TableError(f"{self.path}: nfin={nfin} needs a rising vgs sweep of at least 10 points")
            if np.any(curve["id_ua"] <= 0) or np.any(curve["gds_us"] <= 0):
                raise TableError(f"{self.path}: nfin={nfin} has a non-positive id or gds")
            if np.any(np.diff(curve["id_ua"]) <= 0):
                raise TableError(f"{self.path}: nfin={nfin} current does not rise with vgs")
            if not np.allclose(curve["id_per_fin_ua"] * nfin, curve["id_ua"], rtol=1e-3):
                raise TableError(f"{self.path}: nfin={nfin} id_per_fin_ua disagrees with id_ua")

            # the weak-inversion plateau is flat to within numerical noise, so the
            # usable branch starts 3 % below the gm/ID peak and must fall from there
            gm_id = curve["gm_id_per_v"]
            peak = int(np.argmax(gm_id))
            start = peak + int(np.argmax(gm_id[peak:] < 0.97 * gm_id[peak]))
            steps = np.nonzero(np.diff(gm_id[start:]) >= 0)[0]
            end = len(gm_id) if not len(steps) else start + int(steps[0]) + 1
            if gm_id[start] >= 0.97 * gm_id[peak] or end - start < 5:
                raise TableError(f"{self.path}: nfin={nfin} has no usable gm/ID range")
            curve["branch"] = slice(start, end)
            self.curves[nfin] = curve

    def _per_fin(self, nfin, value):
        nfin = min(max(nfin, self.fin_counts[0]), self.fin_counts[-1])
        if len(self.fin_counts) == 1:
            return value(self.fin_counts[0])
        logs = np.log(self.fin_counts)
        return float(np.interp(math.log(nfin), logs, [value(n) for n in self.fin_counts]))

    def _at_gm_id(self, column, gm_id, nfin):
        def value(n):
            curve = self.curves[n]
            branch = curve["branch"]
            xs = curve["gm_id_per_v"][branch][::-1]
            ys = curve[column][branch][::-1]
            return interpolate(gm_id, xs, ys, f"{self.flavour} gm/ID")
        return self._per_fin(nfin, value)

    def _at_density(self, column, density_ua, nfin):
        def value(n):
            curve = self.curves[n]
            return interpolate(math.log(density_ua), np.log(curve["id_per_fin_ua"]), curve[column],
                               f"{self.flavour} log ID per fin")
        return self._per_fin(nfin, value)

    def density(self, gm_id, nfin=1):
        """ID per fin in uA at this gm/ID (1/V)."""
        return self._at_gm_id("id_per_fin_ua", gm_id, nfin)

    def vgs(self, gm_id, nfin=1):
        return self._at_gm_id("vgs_v", gm_id, nfin)

    def gain(self, gm_id, nfin=1):
        return self._at_gm_id("gm_gds", gm_id, nfin)

    def gm_id(self, density_ua, nfin=1):
        return self._at_density("gm_id_per_v", density_ua, nfin)

    def density_range(self):
        """ID per fin in uA that every fin count of the table covers."""
        low = max(float(curve["id_per_fin_ua"][0]) for curve in self.curves.values())
        high = min(float(curve["id_per_fin_ua"][-1]) for curve in self.curves.values())
        return low, high

    def vgs_at_density(self, density_ua, nfin=1):
        return self._at_density("vgs_v", density_ua, nfin)

    def cgg_per_fin(self, gm_id, nfin=1):
        return self._at_gm_id("cgg_ff", gm_id, nfin) / nfin

    def cgg_on_per_fin(self):
        """Gate capacitance in fF a fin at the top of the sweep (|vgs| = vdd)."""
        return self._per_fin(1, lambda n: self.curves[n]["cgg_ff"][-1] / n)

    def cgg_mean_per_fin(self):
        """Gate charge over a full swing divided by the swing, in fF a fin."""
        def value(n):
            curve = self.curves[n]
            span = curve["vgs_v"][-1] - curve["vgs_v"][0]
            return float(np.trapezoid(curve["cgg_ff"], curve["vgs_v"]) / span / n)
        return self._per_fin(1, value)

    def fins(self, current_ua, gm_id):
        """Fin count (not rounded) that carries current_ua at this gm/ID."""
        if current_ua <= 0:
            raise ValueError("current must be positive")
        nfin = current_ua / self.density(gm_id, 1)
        for _ in range(4):
            nfin = current_ua / self.density(gm_id, nfin)
        return nfin

    def saturation_current(self, nfin=1):
        """ID in uA at vgs = vdd (the top of the sweep), vds = vdd/2."""
        return self._per_fin(nfin, lambda n: self.curves[n]["id_per_fin_ua"][-1]) * nfin

    def top_vgs(self):
        return float(self.curves[self.fin_counts[0]]["vgs_v"][-1])


class Switch:
    """On-resistance with the gate at the far rail and 10 mV across the channel, against source voltage."""

    def __init__(self, directory=TABLES):
        self.path = Path(directory) / "switch.csv"
        table = read_csv(self.path, SWITCH_COLUMNS, text_columns=("flavour",))
        flavours = np.array(table["flavour"])
        self.curves = {}

        for flavour in sorted(set(flavours)):
            if flavour not in FLAVOURS:
                raise TableError(f"{self.path}: unknown flavour {flavour!r}")
            rows = flavours == flavour
            curves = {}
            for nfin in sorted(set(int(n) for n in table["nfin"][rows])):
                selected = rows & (table["nfin"] == nfin)
                vsource = table["vsource_v"][selected]
                ron = table["ron_kohm"][selected]
                if len(vsource) < 5 or np.any(np.diff(vsource) <= 0) or np.any(ron <= 0):
                    raise TableError(f"{self.path}: {flavour} nfin={nfin} needs a rising source sweep and positive ron")
                curves[nfin] = (vsource, ron * nfin)
            self.curves[flavour] = curves

    def ron(self, flavour, nfin, vsource):
        """On-resistance in kohm of nfin fins passing a signal at vsource (V)."""
        if flavour not in self.curves:
            raise ValueError(f"no switch table for {flavour!r}")
        curves = self.curves[flavour]
        counts = sorted(curves)
        clamped = min(max(nfin, counts[0]), counts[-1])
        per_fin = [interpolate(vsource, *curves[n], f"{flavour} source voltage") for n in counts]
        if len(counts) > 1:
            per_fin = float(np.interp(math.log(clamped), np.log(counts), per_fin))
        else:
            per_fin = per_fin[0]
        return per_fin / nfin


class Inverter:
    """Delay of an inverter (equal n and p fins) driven by its own size, against fins and load."""

    def __init__(self, directory=TABLES):
        self.path = Path(directory) / "inverter.csv"
        table = read_csv(self.path, INVERTER_COLUMNS, text_columns=("flavour",))
        flavours = np.array(table["flavour"])
        self.grids = {}

        for flavour in sorted(set(flavours)):
            if flavour not in ("lvt", "slvt", "rvt", "sram"):
                raise TableError(f"{self.path}: unknown flavour {flavour!r}")
            rows = flavours == flavour
            fins = np.unique(table["nfin"][rows])
            loads = np.unique(table["cload_ff"][rows])
            if len(fins) < 2 or len(loads) < 2 or rows.sum() != len(fins) * len(loads):
                raise TableError(f"{self.path}: {flavour} is not a full fins by load grid")
            order = np.lexsort((table["cload_ff"][rows], table["nfin"][rows]))
            grid = {"fins": fins, "loads": loads}
            for column in ("tphl_ps", "tplh_ps", "tp_ps", "tfall_ps", "cin_ff"):
                values = table[column][rows][order].reshape(len(fins), len(loads))
                if np.any(values <= 0):
                    raise TableError(f"{self.path}: {flavour} {column} has a non-positive value")
                # delay is close to linear in load/fins, so interpolate on 1/fins
                grid[column] = RegularGridInterpolator((1.0 / fins[::-1], loads), values[::-1])
            self.grids[flavour] = grid

    def _grid(self, flavour):
        if flavour not in self.grids:
            raise ValueError(f"no inverter table for {flavour!r}")
        return self.grids[flavour]

    def value(self, column, flavour, fins, cload_ff):
        grid = self._grid(flavour)
        if not grid["fins"][0] <= fins <= grid["fins"][-1]:
            raise ValueError(f"{fins} fins is outside the table ({grid['fins'][0]:g} to {grid['fins'][-1]:g})")
        if not grid["loads"][0] <= cload_ff <= grid["loads"][-1]:
            raise ValueError(f"{cload_ff} fF is outside the table ({grid['loads'][0]:g} to {grid['loads'][-1]:g})")
        return float(grid[column]([[1.0 / fins, cload_ff]])[0])

    def delay(self, flavour, fins, cload_ff, edge="tp"):
        """Propagation delay in ps; edge is tp (mean), tphl or tplh."""
        return self.value(f"{edge}_ps", flavour, fins, cload_ff)

    def cin(self, flavour, fins):
        grid = self._grid(flavour)
        return self.value("cin_ff", flavour, fins, float(grid["loads"][0]))

    def fins_for_delay(self, flavour, cload_ff, delay_ps, edge="tp"):
        """Fewest fins (not rounded) that meet delay_ps into cload_ff."""
        grid = self._grid(flavour)
        low, high = float(grid["fins"][0]), float(grid["fins"][-1])

        def error(fins):
            return self.delay(flavour, fins, cload_ff, edge) - delay_ps

        if error(high) > 0:
            raise ValueError(f"{delay_ps} ps into {cload_ff} fF needs more than {high:g} fins")
        if error(low) <= 0:
            return low
        return brentq(error, low, high, xtol=1e-6)
