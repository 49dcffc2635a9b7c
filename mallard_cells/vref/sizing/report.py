from __future__ import annotations

import json
import math
from pathlib import Path

from . import equations
from .circuit import ROLES, Sizing
from .netlist import Layout
from .floorplan import AREA_BUDGET
from .study import CORNERS, NOMINAL, PROBES, k_of, point_name

COMMAND = "make sizing"
TC_LIMIT = 150.0
LS_LIMIT = 1000.0
PSRR_LIMIT = -40.0
CURRENT_LIMIT = 1.0
AREA_LIMIT = 8000.0
MC_LIMIT = 0.10
STARTUP_LIMIT = 10.0


def _table(header: list[str], rows: list[list], widths: str | None = None) -> list[str]:
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def _f(value: float, digits: int = 3) -> str:
    if value is None or (isinstance(value, float) and not math.isfinite(value)):
        return "none"
    return f"{value:.{digits}g}"


def _range(value: float, low: float, high: float) -> str:
    return "met" if low <= value <= high else "not met"


def _minutes(seconds) -> str:
    return f"{seconds / 60:.1f} minutes" if seconds else "unrecorded length"


def _verdict(value: float, limit: float, sense: str = "max") -> str:
    holds = value <= limit if sense == "max" else value >= limit
    return "met" if holds else "not met"


def _drawn(sizing) -> tuple[dict, dict]:
    """Devices with their drawn junctions, and pockets with their well areas, as the table holds them."""
    layout = Layout(sizing, PROBES)
    devices = {}
    for name in ROLES:
        size = sizing.devices[name]
        devices[name] = {
            "model": size.model, "form": size.form, "w": size.w, "l": size.l, "fingers": size.fingers,
            "series": size.series, "columns": size.columns,
            "junctions": [{"name": item.name, "drain": item.drain, "source": item.source, "body": item.body,
                           "w": item.w, "l": item.l, "ad": round(item.ad, 6), "as": round(item.as_, 6),
                           "pd": round(item.pd, 6), "ps": round(item.ps, 6), "dummy": item.dummy}
                          for item in layout.transistors[name]]}
    pockets = {}
    for name, (item, geometry) in layout.pockets.items():
        pockets[name] = {"net": item.net, "devices": list(item.devices),
                         "wells": [{"device": device, "net": net, "area": round(area, 4), "perimeter": round(perimeter, 4)}
                                   for (device, net), (area, perimeter) in zip(item.wells().items(),
                                                                               geometry.well_junctions())],
                         "deep_nwell": dict(zip(("area", "perimeter"),
                                                (round(value, 4) for value in geometry.substrate_junction())))}
    return devices, pockets


def redraw(table: dict) -> tuple[dict, list[str]]:
    """The table with its junctions and pockets drawn again from its own sizes, and what changed.

    The figures under chosen_by stay those of the study, which simulated the earlier drawing.
    """
    devices, pockets = _drawn(Sizing.from_json(table))
    changed = [name for name in ROLES if devices[name] != table["devices"][name]]
    changed += [name for name in sorted(pockets) if pockets[name] != table["pockets"].get(name)]
    redrawn = {**table, "devices": devices, "pockets": pockets}
    if changed:
        redrawn["redrawn"] = {"changed": sorted(set(changed) | set(table.get("redrawn", {}).get("changed", []))),
                              "note": "junctions and pockets drawn again from the primitives after the study; "
                                      "the figures under chosen_by were simulated on the earlier drawing"}
    return redrawn, changed


def drawn_rows(junctions: list[dict]) -> int:
    """Rows that the table's transistors are drawn in: M1, M2 or M1_1, MD2_d give 2."""
    return len({item["name"].partition("_")[0].removeprefix("MD").removeprefix("M") for item in junctions})


def redrawn_section(table: dict) -> list[str]:
    """The report's section on a redrawn table, naming the figures that no longer hold for it."""
    record = table.get("redrawn")
    if not record:
        return []
    changes = []
    for name in record["changed"]:
        if name in table["devices"]:
            junctions = table["devices"][name]["junctions"]
            rows = drawn_rows(junctions)
            changes.append(f"{name} is drawn in {rows} row{'s' if rows > 1 else ''} "
                           f"(AD {_f(sum(item['ad'] for item in junctions))} um2, "
                           f"PD {_f(sum(item['pd'] for item in junctions))} um)")
        else:
            well = table["pockets"][name]["deep_nwell"]
            changes.append(f"the deep n-well of {name} is {_f(well['area'], 6)} um2 and "
                           f"{_f(well['perimeter'], 5)} um")
    return [
        "Redrawn junctions", "-----------------", "",
        "After this study the primitives changed their drawing, and ``python -m mallard_cells.vref.sizing "
        "--redraw`` drew the kept sizes again without searching. The sizes are unchanged. The junctions "
        "in ``cells/vref/sizing.json``, the schematic and the well junctions now follow the new drawing: "
        + "; ".join(changes) + ".",
        "",
        "Every figure on this page that comes from a simulation of the whole reference was made on the "
        "earlier drawing and is stale for the table as it now stands: the binding rows, the fit of X for "
        "equation 18, the variants, the K sweep, the bounds, the operating points, start-up, the Monte "
        "Carlo of M4 and the choice of CO and CR. The extracted device parameters, and the K that "
        "equation 8 predicts from them, do not depend on the drawing. The schematic figures of the "
        "redrawn table are those of ``signoff run signoff/vref.toml``.",
        "",
    ]


def insert_section(page: str, section: list[str]) -> str:
    """The page with the redrawn section in place of any earlier one, before the kept sizes."""
    title = "Redrawn junctions\n"
    if title in page:
        start = page.index(title)
        end = page.index("Kept sizes\n", start)
        page = page[:start] + page[end:]
    if not section:
        return page
    where = page.index("Kept sizes\n")
    return page[:where] + "\n".join(section) + "\n" + page[where:]


def sizing_table(report: dict) -> dict:
    """The committed sizing table: every drawn size, junction and pocket, and the figures that chose them."""
    sizing = report["sizing"]
    devices, pockets = _drawn(sizing)
    final = report["final"]["summary"]
    capacitors = report["capacitors"]["chosen"]
    return {
        "generated": "by mallard_cells.vref.sizing (make sizing); edit the study, not this file",
        "variant": sizing.variant, "pocket_net": sizing.pocket_net,
        "devices": devices, "pockets": pockets,
        "capacitors": {name: {"w": cap.w, "l": cap.l, "count": cap.count, "model": "sky130_fd_pr__cap_mim_m3_1"}
                       for name, cap in sorted(sizing.capacitors.items())},
        "chosen_by": {
            "l15": report["stage_one"]["l15"], "k": k_of(sizing),
            "k_predicted": {corner: report["k"]["predicted"][corner]["closed_form"] for corner in CORNERS},
            "k_optimum": report["k"]["optimum"],
            "k_optimum_leakage_off": report["k"]["optimum_off"],
            "m4_sigma_over_mean": [row for row in report["mismatch"]["rows"]
                                   if row["w4"] == report["mismatch"]["chosen_w4"]][0]["sigma_over_mean"],
            "psrr_worst_db": capacitors["psrr_worst_db"],
            "tc_ppm_per_c": final["tc_ppm_per_c"], "tc_robust_ppm_per_c": report["final"]["robust"],
            "area_estimate_um2": report["final"]["area"]["total"], "vo_path_db": capacitors["vo_path_db"],
            "ls_ppm_per_v": final["ls_ppm_per_v"],
            "supply_current_pa_27c": final["supply_current_pa_27c"], "vref_mv_27c": final["vref_mv_27c"],
            "tc_worst_point": report["final"]["worst_point"],
            "leakage_share_ss_85c": report["final"]["leakage_shares"],
        },
    }


def write_sizing(report: dict, path: Path) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(sizing_table(report), indent=1) + "\n")


def render(report: dict) -> str:
    final = report["final"]["summary"]
    sizing = report["sizing"]
    lines = ["Sizing of the voltage reference", "================================", ""]
    lines += [
        "The reference follows \"A 0.4 V, 19 pW Subthreshold Voltage Reference Generator Using Separate "
        "Line Sensitivity and Temperature Coefficient Correction Stages\" (sections 2, 3 and 5), ported to "
        "SKY130. The sizing is found by simulation of a generated netlist of the whole reference, in which "
        "every transistor carries the junction areas that the layout generator draws, every deep n-well "
        "pocket has its p-well and substrate diodes on its named net, and stage two is the load of stage "
        "one. The junction areas come from the geometry of the device and stacked-array primitives, and "
        "the pocket areas from ``mallard_cells.pocket``, which also draws the pockets of the layout. The "
        "kept sizes are written to ``cells/vref/sizing.json``.",
        "",
        "The temperature coefficient must hold against the layout, whose junctions will not be exactly "
        "those of the table, and the junctions into VP and into VREF are different junctions in silicon. "
        "The study therefore judges a design on a grid: the junctions that leak into VP and those that "
        f"leak into VREF are each scaled by {', '.join(f'{scale:g}' for scale in report['scales'])} on their "
        "own (nine points), and in variant D M4's inner stack diffusions, which leak to the substrate, form "
        "a third set (27 points). The figure is the worst box TC over the grid and tt, ss and ff, and its "
        f"design target is {report['target']:g} ppm/C. A junction leaks into the net on its p side when "
        "that net is a p-well, so the set of VP holds the diffusions on VP, M2's drain and dummies inside "
        "the p-well on VP and that p-well's diode, and the set of VREF holds the diffusions on VREF, and "
        "in variant C M4's drain and dummies in its p-well on VREF and that p-well's diode.",
        "",
        f"This page is written by ``{COMMAND}`` (``python -m mallard_cells.vref.sizing``), and every figure on it "
        + (f"was made by that command in one run of {report['seconds'] / 60:.1f} minutes "
           if not report.get("resumed") else
           f"was made by that command: the extraction, stage one and the variants in a run of "
           f"{_minutes(report['resumed']['variant_seconds'])}, and stage two in a run with ``--resume`` "
           f"of {report['seconds'] / 60:.1f} minutes that took the variants from that run's checkpoint "
           f"and repeated the extraction, ")
        + f"with {report['workers']} workers, seed {report['seed']}. "
        "Its ngspice runs use gmin = 1e-15, one thread each, in a run folder for each job under "
        "``build/sizing``.",
        "",
    ]

    lines += ["Binding rows on the generated netlist", "-------------------------------------", ""]
    lines += ["The table holds the rows of the specification as the generated netlist meets them, before any "
              "schematic or layout exists. These are not sign-off figures, which come from the extracted "
              "layout.", ""]
    rows = []
    robust = report["final"]["robust"]
    for corner in CORNERS:
        rows.append([f"tc at {corner}", f"{TC_LIMIT:g} ppm/C", _f(final["tc_ppm_per_c"][corner]),
                     _verdict(final["tc_ppm_per_c"][corner], TC_LIMIT)])
    for corner in CORNERS:
        rows.append([f"tc at {corner}, worst over the junction grid", f"{TC_LIMIT:g} ppm/C",
                     _f(robust[corner]), _verdict(robust[corner], TC_LIMIT)])
    for corner in CORNERS:
        rows.append([f"ls at {corner}", f"{LS_LIMIT:g} ppm/V", _f(final["ls_ppm_per_v"][corner]),
                     _verdict(final["ls_ppm_per_v"][corner], LS_LIMIT)])
    chosen = report["capacitors"]["chosen"]
    for corner in CORNERS:
        value = max(chosen["by_case"][f"{corner} {mim}"]["both_db"] for mim in ("high", "low"))
        rows.append([f"psrr at {corner}, both paths, MIM high and low", f"{PSRR_LIMIT:g} dB", _f(value),
                     _verdict(value, PSRR_LIMIT)])
    for corner in CORNERS:
        value = final["supply_current_pa_27c"][corner] / 1e3
        rows.append([f"supply_current at {corner}", f"{CURRENT_LIMIT:g} nA", _f(value), _verdict(value, CURRENT_LIMIT)])
    sigma = [row for row in report["mismatch"]["rows"] if row["w4"] == report["mismatch"]["chosen_w4"]][0]
    rows.append(["mc_vref at tt", f"{MC_LIMIT:g}", _f(sigma["sigma_over_mean"]),
                 _verdict(sigma["sigma_over_mean"], MC_LIMIT)])
    area = report["final"]["area"]["total"]
    rows.append(["area (floorplan estimate)", f"{AREA_LIMIT:g} um2", _f(area, 4),
                 _verdict(area, AREA_LIMIT)])
    for corner in CORNERS:
        value = final["tc_wide_ppm_per_c"][corner]
        rows.append([f"tc_wide at {corner} (stretch)", f"{TC_LIMIT:g} ppm/C", _f(value), _verdict(value, TC_LIMIT)])
    for key, value in report["startup"].items():
        rows.append([f"startup at {key} (stretch)", f"{STARTUP_LIMIT:g} ms", _f(value["settle_ms"]),
                     _verdict(value["settle_ms"], STARTUP_LIMIT)])
    lines += _table(["row", "limit", "figure", "state"], rows)
    unmet = [row[0] for row in rows if row[3] != "met"]
    if unmet:
        lines += ["Not met on the generated netlist: " + ", ".join(unmet) + ". The best figures found are "
                  "those above, and the search that found them is described below.", ""]

    lines += ["Kept sizes", "----------", ""]
    lines += [f"Variant {sizing.variant}, with the stage-one pockets on {sizing.pocket_net}. "
              f"L15 = {report['stage_one']['l15']:g} um.", ""]
    rows = []
    for name in ROLES:
        size = sizing.devices[name]
        form = (f"stack of {size.series} x {size.l / size.series:g} um" if size.form == "stack" else
                f"{size.fingers} finger" + ("s" if size.fingers > 1 else ""))
        rows.append([name, size.model, f"{size.w:g}", f"{size.l:g}", form])
    for name, cap in sorted(sizing.capacitors.items()):
        rows.append([name, "cap_mim_m3_1", f"{cap.w:g}", f"{cap.l:g}", f"{cap.count} units"])
    lines += _table(["device", "model", "W (um)", "L (um)", "drawn as"], rows)

    lines += ["Extracted device parameters", "---------------------------", ""]
    settings = report["devices"]["settings"]
    lines += [f"Each geometry was swept in VGS at VDS of {settings['vds_low']:g} V and the supply, at its "
              f"own source-to-body voltage, at {', '.join(str(t) for t in settings['temps'])} C and at tt, ss "
              f"and ff. The threshold is VGS at {settings['threshold_density'] * 1e9:g} nA x W/L, alpha its "
              "slope in temperature, n the log slope at the operating current, and lambda_D the threshold "
              "shift between the two VDS over their difference. The table gives tt at 27 C; the whole set "
              "is in ``build/sizing/devices.json``.", ""]
    rows = []
    for name, entry in report["devices"]["devices"].items():
        reference = entry["corners"]["tt"]["reference"]
        rows.append([name, _f(reference["vt"], 4), _f(reference["alpha"] * 1e3), _f(reference["n"]),
                     _f(reference["lambda_d"] * 1e3)])
    lines += _table(["geometry", "VT (V)", "alpha (mV/C)", "n", "lambda_D (mV/V)"], rows)

    stage_one = report["stage_one"]
    lines += ["Stage one and equation 18", "-------------------------", ""]
    fit = stage_one.get("fit")
    lines += [f"With the document's C1 = {equations.DOCUMENT_C1} and the extracted n14 = {_f(stage_one['n14'])}, "
              f"n15 = {_f(stage_one['n15'])} and lambda_D of M12 at 0.5 um of {_f(stage_one['lambda12'] * 1e3)} mV/V, "
              + (f"equation 18 gives L15 = {_f(stage_one['document_fit']['l15'])} um, and the variants were "
                 f"searched with L15 = {stage_one['l15_document']:g} um. "
                 if "l15" in stage_one["document_fit"] else
                 f"equation 18 is infeasible ({stage_one['document_fit']['infeasible']}), and the variants were "
                 f"searched with L15 = {stage_one['l15_document']:g} um. ")]
    if fit:
        lines[-1] += (f"The kept variant has X = I13/I15 from {_f(min(fit['x']))} to {_f(max(fit['x']))} over "
                      f"1.2 to 3.3 V (tt, 27 C, stage two connected), and the least-squares fit of "
                      f"ln(1 - X) = C1 X + C2 over that range gives C1 = {_f(fit['c1'])} and C2 = {_f(fit['c2'])} "
                      f"(R2 = {_f(fit['r2'])}), against the document's C1 = {equations.DOCUMENT_C1} and "
                      f"C2 = {equations.DOCUMENT_C2}, printed for comparison only.")
    lines.append("")
    lines += ["X is read from the simulated currents of the generated netlist, with stage two connected, so "
              "I15 = I14 + I13 + I2 + I4 holds at every point. The weak-inversion solver of equations 11 to 17 "
              "in ``mallard_cells.vref.sizing.equations`` is tested but is not used for the sizing. Note that a fit "
              "of ln(1 - X) over the document's own range of 0.57 to 0.85 gives C1 = -3.64 and C2 = 1.30 "
              "(``tests/test_sizing_equations.py``), so the document's C2 = 0.98 does not follow from its "
              "range.", ""]
    refit = stage_one["refit"]
    if "l15" in refit:
        lines += [f"With the refitted C1, equation 18 asks lambda_D of M15 to be 1/{_f(refit['ratio'])} of that "
                  f"of M12, {_f(refit['lambda15'] * 1e3)} mV/V, which the DIBL table puts at "
                  f"L15 = {_f(refit['l15'])} um. The study then keeps L15 = {stage_one['l15']:g} um.", ""]
    else:
        lines += [f"With the refitted C1, equation 18 is infeasible: {refit['infeasible']}. L15 is not "
                  f"clipped to a table end. The study keeps L15 = {stage_one['l15']:g} um.", ""]
    lines += _table(["L (um)", "lambda_D (mV/V)"], [[f"{l:g}", _f(value * 1e3)] for l, value in stage_one["dibl_table"]])

    lines += ["Variants", "--------", ""]
    lines += ["Each configuration was searched from the same start with the same grid. The table gives the "
              "best candidate of each that holds the VO floor, or its best candidate where none does. In an "
              "earlier run that compared each configuration by its best candidate alone, the best of C/vdd "
              "missed the floor and B/vdd, whose best candidate had a box TC of 825 to 1700 ppm/C, was kept. The VO floor is VO less (VP + 4 kT/q + 50 mV) at ss, 0 C and 1.2 V, "
              "and the coupling is the capacitance of the well diodes from VDD onto each net at tt, 27 C "
              "and 3.3 V.", ""]
    rows = []
    for key, entry in report["variants"].items():
        summary = entry["summary"]
        floor = next(b for b in summary["bounds"] if b["name"] == "vo_floor")
        ceiling = next(b for b in summary["bounds"] if b["name"] == "vo_ceiling")
        coupling = ", ".join(f"{net} {value * 1e15:.3g} fF" for net, value in entry["coupling_f"].items()) or "none"
        rows.append([key, f"{floor['value'] * 1e3:.1f} mV", f"{ceiling['value']:.3g} V",
                     " / ".join(_f(summary["tc_ppm_per_c"][c]) for c in CORNERS),
                     " / ".join(_f(summary["ls_ppm_per_v"][c]) for c in CORNERS),
                     " / ".join(_f(summary["supply_current_pa_27c"][c]) for c in CORNERS),
                     _f(entry["area"]["total"], 4), coupling,
                     f"{entry['evaluated']} ({entry['failed']} not converged)"])
    lines += _table(["variant / pocket net", "VO floor margin", "VO at ff, 85 C, 3.3 V",
                     "box TC tt/ss/ff (ppm/C)", "LS tt/ss/ff (ppm/V)", "current tt/ss/ff (pA)",
                     "area (um2)", "pocket coupling from VDD", "candidates"], rows)
    lines += [f"Kept: {report['kept']}. " + kept_reason(report), ""]
    lines += comparison_section(report)

    lines += ["Temperature compensation and K", "------------------------------", ""]
    k = report["k"]
    predicted = k["predicted"]
    lines += [f"Equation 8, rewritten with an n for each device and the source term of M2 (body at "
              f"{'VP' if sizing.variant in ('C', 'D') else 'VSS'}), takes alpha and n of M1 to M4 as the table draws "
              "them: each device with its total width, fingers, rows and series count, swept at its own "
              "source-to-body voltage"
              + (" (M4's at VSB = VREF, which carries its body effect into equation 8)" if sizing.variant == "D"
                 else "") + ", with its junctions shrunk to 0.1 % so that the sweep reads the channel. "
              "Both are read at the device's own current at 27 C and 3.3 V on the generated netlist: n is the "
              "log slope there, and alpha the slope over -20 to 85 C of VGS at that current. The thick "
              "device's n is far from constant (at tt and 27 C it runs from about 1.15 below 1 pA per square "
              "to 2.2 at 100 nA per square), so a threshold read at a fixed density would carry the slope of "
              "another current into alpha. Because each threshold is read at the operating current, the "
              "prefactor of equation 8 is the sizing's own K, and its exponent, (alpha4/n4 - alpha3/n3 - "
              "m (alpha1/n1 - alpha2/n2)) q/k, gives the factor by which K must change to zero dVREF/dT at "
              "27 C, to first order. The devices are those of the sizing that the search and the width of M4 "
              "left, before M3 was swept.", ""]
    rows = []
    for corner in CORNERS:
        for name in ("M1", "M2", "M3", "M4"):
            entry = report["drawn_devices"][corner]["devices"][f"{name}_drawn"]
            reference = entry["corners"][corner]["reference"]
            rows.append([corner, name, _f(entry["w"], 5), _f(entry["l"]), entry["fingers"],
                         len(entry["row_widths"]) or 1, entry["series"], _f(entry["current"] * 1e12),
                         _f(entry["current"] / (entry["w"] / entry["l"]) * 1e12),
                         _f(reference["vt"], 4), _f(reference["alpha"] * 1e3), _f(reference["n"], 4)])
    lines += _table(["corner", "device", "W (um)", "L (um)", "fingers", "rows", "series", "current (pA)",
                     "pA per square", "VT (V)", "alpha (mV/C)", "n"], rows)
    lines += [f"M3 was swept over {sum(1 for row in k['sweep'] if row['kind'] == 'coarse')} widths from a "
              f"quarter to four times the width that K at tt predicts ({_f(k['w3_predicted']['tt'])} um), "
              f"in steps of up to {_f(k['coarse_step'], 4)}, and then again in steps of 2 % over one coarse "
              "step either side of the best robust point and of the lowest TC at each corner, with the "
              "drawn junctions and with the leakage off. Equation 8 has no junctions, so the swept K that "
              "the check holds it to is the K of the lowest box TC at each corner with the leakage off; "
              "the optimum with the drawn junctions and the K at which the slope of VREF at 27 C changes "
              "sign (leakage off) are given beside it. The check holds predicted and swept K within a "
              f"factor of {k['tolerance']:g} either way. The document's 3.83 against 3.87 is context only.",
              ""]
    rows = []
    for corner in CORNERS:
        check = k["checks"][corner]
        rows.append([corner, _f(predicted[corner]["design"], 4), _f(predicted[corner]["exponent"], 4),
                     _f(check["predicted"], 4), _f(check["swept"], 4), _f(k["steps_at_optimum"][corner], 4),
                     _f(check["ratio"], 4), "agrees" if check["agrees"] else "does not agree",
                     _f(check["swept_drawn"], 4), _f(check["ratio_drawn"], 4), _f(check["zero_slope"], 4)])
    lines += _table(["corner", "K of the sizing", "exponent", "K of equation 8", "swept K, leakage off",
                     "sweep step there", "predicted / swept", f"within {k['tolerance']:g}",
                     "swept K, drawn junctions", "predicted / swept there", "K of zero slope at 27 C"], rows)
    missed = [corner for corner in CORNERS if not k["checks"][corner]["agrees"]]
    zero = {corner: k["checks"][corner]["predicted"] / k["checks"][corner]["zero_slope"] for corner in CORNERS
            if k["checks"][corner]["zero_slope"]}
    if missed:
        lines += [f"The check misses at {' and '.join(missed)} "
                  f"({', '.join(_f(k['checks'][corner]['ratio'], 3) for corner in missed)}) and holds elsewhere. "
                  + (f"Against the K at which the slope of VREF at 27 C changes sign, which is the condition "
                     f"that equation 8 solves, the prediction is {', '.join(f'{_f(value, 3)} at {corner}' for corner, value in zero.items())} "
                     "times the simulated value; the lowest box TC from 0 to 85 C falls at a lower K, where the "
                     "curvature of VREF balances the slope over the box." if zero else ""), ""]
    else:
        lines += ["The check holds at every corner.", ""]
    lines += [f"The kept K is {_f(k['chosen'])}, the point of the sweep (or the mismatch run's own width) with "
              f"the lowest score. The lowest worst TC over the junction grid falls at K = "
              f"{_f(k['optimum_robust'])}.", ""]
    lines += _table(["W3 (um)", "sweep", "K", "TC tt (ppm/C)", "TC ss", "TC ff", "TC off tt", "TC off ss",
                     "TC off ff", "worst over the grid", "area (um2)", "score"],
                    [[_f(row["w3"], 5), row["kind"], _f(row["k"], 4), _f(row["tc"]["tt"], 4), _f(row["tc"]["ss"], 4),
                      _f(row["tc"]["ff"], 4), _f(row["tc_off"]["tt"], 4), _f(row["tc_off"]["ss"], 4),
                      _f(row["tc_off"]["ff"], 4), _f(max(row["robust"].values()), 4), _f(row["area"], 4),
                      _f(row["score"], 4)] for row in k["sweep"]])

    lines += robust_section(report)
    lines += floorplan_section(report)

    lines += ["Bounds of the search", "--------------------", ""]
    lines += ["Each branch must carry at least 20 times the junction leakage of its nodes (well diodes "
              "included) at ss, 0 C and -20 C; the leakage at VP, VREF and VX must stay at or under 3 % of "
              "the branch at ss and 85 C; the current must lie from 100 to 350 pA at tt, 27 C and 3.3 V and "
              "under 1 nA at ff; VO must hold its floor and ceiling; and the box TC from 0 to 85 C on the "
              "drawn junctions must hold the specification's 150 ppm/C at every corner.", ""]
    missed = [b["name"] for b in final["bounds"] if not b["holds"]]
    if missed:
        lines[-2] += (" The kept sizing misses " + " and ".join(missed) + ", with the figures in the table "
                      "below.")
    lines += _table(["bound", "figure", "limit", "where", "state"],
                    [[b["name"], _f(b["value"]), _f(b["limit"]), b["where"], "met" if b["holds"] else "not met"]
                     for b in final["bounds"]])

    lines += ["The leakage of each node is the sum of the junction currents of every diffusion and well "
              "diode on it, at ss and 3.3 V. The leakage at VO, the stage-two pocket included, is recorded "
              "and held only by the VO floor.", ""]
    lines += _table(["node", "temp (C)", "branch", "branch current (pA)", "leakage (pA)", "branch / leakage"],
                    [[row["node"], row["temp"], row["branch_device"], _f(row["branch"] * 1e12),
                      _f(row["leakage"] * 1e12), _f(row["branch"] / row["leakage"])]
                     for row in report["final"]["leakage"]])

    typical = [row for row in report["final"]["table"] if row["corner"] == "tt" and row["temp"] == 27
               and row["vdd"] == 3.3][0]
    lines += ["Operating targets", "-----------------", ""]
    lines += _table(["quantity", "target", "figure", "state"], [
        ["VREF at tt, 27 C", "80 to 200 mV", _f(typical["vref"] * 1e3), _range(typical["vref"], 0.080, 0.200)],
        ["VP at tt, 27 C", "120 to 250 mV", _f(typical["vp"] * 1e3), _range(typical["vp"], 0.120, 0.250)],
        ["current at tt, 27 C, 3.3 V", "100 to 350 pA", _f(typical["idd"] * 1e12),
         _range(typical["idd"], 100e-12, 350e-12)],
    ])

    lines += ["Operating points", "----------------", ""]
    lines += _table(["corner", "temp (C)", "VDD (V)", "VO (V)", "VP (mV)", "VREF (mV)", "current (pA)"],
                    [[row["corner"], row["temp"], row["vdd"], _f(row["vo"]), _f(row["vp"] * 1e3),
                      _f(row["vref"] * 1e3), _f(row["idd"] * 1e12)] for row in report["final"]["table"]])

    lines += ["Mismatch and M4", "---------------", ""]
    mismatch = report["mismatch"]
    lines += [f"A Monte Carlo of {mismatch['samples']} mismatch samples (tt, 27 C, 3.3 V, seed {mismatch['seed']}) "
              f"was run for each width of M4, with the rest of the search's best sizing. The smallest width "
              f"whose sigma/mean of VREF stays under {mismatch['margin']:g} x {mismatch['target']:g} and whose "
              f"bounds are missed by no more than the search's own (width {mismatch['search_w4']:g} um) is kept: "
              f"W4 = {mismatch['chosen_w4']:g} um."
              + ("" if mismatch["met"] else " No width held both, so the width with the lowest score among "
                 "those that hold the mismatch margin is kept."), ""]
    lines += _table(["W4 (um)", "sigma/mean", "mean VREF (mV)", "bound penalty", "score"],
                    [[_f(row["w4"]), _f(row["sigma_over_mean"]), _f(row["mean_mv"]), _f(row["bound_penalty"]),
                      _f(row["score"])] for row in mismatch["rows"]])

    lines += ["CO, CR and supply rejection", "---------------------------", ""]
    capacitors = report["capacitors"]
    lines += [f"Each pair of CO and CR, in units of 30 x 30 um of cap_mim_m3_1, whose plates at the capm.2a "
              f"spacing fit over the {_f(capacitors['plan_area_um2'], 4)} um2 floorplan, was run in .ac from "
              "1 Hz to 10 kHz at 3.3 V and 27 C with every pocket diode, at tt, ss and ff with the MIM "
              "capacitance high and low. The path through VO is the highest VREF/VDD with no coupling from VDD "
              f"to VREF, and it must hold {_f(capacitors['path_budget_db'], 4)} dB, half of the "
              f"{capacitors['budget_db']:g} dB design point. Both paths are the same run with c2 = "
              f"{capacitors['c2_share'] * 100:.3g} % of C(VREF) from VDD to VREF, the share that the layout may "
              "add. "
              + (f"The smallest pair that holds the path through VO is CO = {chosen['co']} and "
                 f"CR = {chosen['cr']} units, and fewer CR units break a tie, because VREF settles last."
                 if capacitors["met"] else
                 f"No pair whose plates fit over the outline holds the path through VO, so the pair with "
                 f"the lowest path is kept, CO = {chosen['co']} and CR = {chosen['cr']} units, at "
                 f"{_f(chosen['vo_path_db'], 4)} dB: the budget of the path is missed, and both paths "
                 f"together give {_f(chosen['psrr_worst_db'], 4)} dB against {capacitors['budget_db']:g} dB."), ""]
    rows = []
    for label, row in (("chosen", chosen), ("without CO", capacitors.get("without_co"))):
        if not row:
            continue
        for case, values in row["by_case"].items():
            rows.append([label, f"{row['co']} / {row['cr']}", case, _f(values["vo_path_db"], 4),
                         _f(values["both_db"], 4), _f(values["vo_vdd_10k_db"]), _f(values["vref_vo_10k_db"]),
                         _f(values["capacitance"]["vref"] * 1e12)])
    lines += _table(["case", "CO / CR units", "corner, MIM", "path through VO (dB)", "both paths (dB)",
                     "VO/VDD at 10 kHz (dB)", "VREF/VO at 10 kHz (dB)", "C(VREF) (pF)"], rows)
    lines += _table(["CO units", "CR units", "worst path through VO (dB)", "worst with both paths (dB)"],
                    [[row["co"], row["cr"], _f(row["vo_path_db"], 4), _f(row["psrr_worst_db"], 4)]
                     for row in capacitors["table"]])

    lines += ["Start-up", "--------", ""]
    lines += ["The settle time runs from the end of a 100 us ramp of VDD to 3.3 V until VREF stays within 1 % "
              "of its operating point, in a transient of 5 s, with the capacitors as signoff's corners take "
              "them (high at ss, low at ff). The design target is under 1 s at ss and 0 C with the MIM high. "
              "The estimate is C x V / I at each node, with the node capacitance at 10 kHz at ss with the MIM "
              "high and the branch currents of the sweep.", ""]
    rows = [[key, _f(value["settle_ms"], 4), _f(value["final_mv"])] for key, value in report["startup"].items()]
    lines += _table(["run", "settle (ms)", "VREF (mV)"], rows)
    rows = [[key, _f(value["terms_ms"]["vo"]), _f(value["terms_ms"]["vp"]), _f(value["terms_ms"]["vref"]),
             _f(value["total_ms"])] for key, value in report["startup_estimate"].items()]
    lines += _table(["estimate", "VO (ms)", "VP (ms)", "VREF (ms)", "sum (ms)"], rows)
    cold = [value for key, value in report["startup"].items() if key.startswith("ss 0 C")]
    if cold and cold[0]["settle_ms"] >= 1000:
        lines += [f"The cold start-up of {_f(cold[0]['settle_ms'], 4)} ms misses the design target of 1 s. CO "
                  "and CR are not cut below what the path through VO needs, so the figure is recorded.", ""]

    gmin = report["gmin"]
    values = list(gmin.values())
    lines += ["gmin", "----", ""]
    lines += [f"The operating point at tt, 27 C and 3.3 V was rerun at ten times lower gmin: VREF moved by "
              f"{abs(values[0]['vref_v'] - values[1]['vref_v']) * 1e6:.3g} uV and the current by "
              f"{abs(values[0]['idd_a'] / values[1]['idd_a'] - 1) * 100:.3g} %.", ""]

    search = report["search"]
    lines += ["Search", "------", ""]
    lines += [f"Each configuration was searched from the same start point with a (mu + lambda) search on a "
              f"fixed grid of widths and lengths, {report['variant_generations']} generations of "
              f"{report['variant_population']} candidates. The kept configuration was then searched on from "
              f"the leaders of its variant search for {report['generations']} generations of "
              f"{report['population']}, once as variant C and once as variant D, each from the same leaders. "
              f"The kept variant's search made {search['evaluated']} candidates, of which {search['failed']} did "
              "not converge and were dropped. Each search ranks its candidates on the drawn junctions, and "
              f"its best {search['grid_best']} are then run over the whole junction grid and ranked again. "
              "The score is the worst box TC over tt, ss and ff and the grid points that were run, plus for "
              "each bound a penalty for every doubling of its relative miss: 3000 ppm/C for the VO floor and "
              "ceiling, the current bounds, the leakage share at VP, VREF and VX at ss and 85 C, the box TC over "
              "150 ppm/C on the drawn junctions and the floorplan over 7200 um2, 1000 for LS over 1000 ppm/V, "
              "800 for VREF outside 80 to 200 mV or VP outside 120 to 250 mV at 27 C, and 400 for the cold "
              "floor of 20 times the leakage. The leakage share weighs as a bound since the study of the first "
              "layout: at 400 the search kept 16.2 % at VREF, and that share made the box TC follow the "
              "junctions. The grid of M3's length reaches down to 1 um, since a shorter M3 puts less drain "
              "on VREF for the same current, and that of M2 down to 0.3 um (below 0.26 um the kit generator "
              "staggers the gate contacts of a device with fingers). A shorter M2 at the same W/L carries "
              "less current, not more, so its drain on VO leaks a larger share into VP (attempt shorter M2). "
              "The bounds are judged on the drawn junctions. The TC bound came in after "
              "a run whose search, with the area "
              "bound and without the TC bound, kept a floorplan of 4813 um2 with a box TC of 298 to 324 ppm/C "
              "on the drawn junctions: it traded the specification's row for the area share and the leakage "
              "share. Each deck holds four cores, a candidate at one grid point each, in "
              "the order in which the candidates were made, and a deck that does not converge is run again one "
              "core a deck, so the ranking does not depend on the number of workers; two cores in one deck can "
              "differ from the same core alone by about 0.1 ppm/C, because ngspice steps every circuit of a "
              "deck together.", ""]
    return "\n".join(lines).rstrip() + "\n"


def kept_reason(report: dict) -> str:
    kept = report["variants"][report["kept"]]
    floor = next(b for b in kept["summary"]["bounds"] if b["name"] == "vo_floor")
    holding = [key for key, entry in report["variants"].items()
               if next(b for b in entry["summary"]["bounds"] if b["name"] == "vo_floor")["holds"]]
    if floor["holds"]:
        return (f"It holds the VO floor with {floor['value'] * 1e3:.1f} mV of margin and has the lowest score "
                f"of the configurations that hold it ({', '.join(holding)}).")
    return "No configuration held the VO floor, so the one with the lowest score is kept."


def robust_section(report: dict) -> list[str]:
    """The worst TC under the junction scaling, and what makes it up where the target is missed."""
    final = report["final"]
    summary = final["summary"]
    target = report["target"]
    worst = max(final["robust"].values())
    lines = ["Temperature coefficient against the layout", "------------------------------------------", ""]
    shares_hot = final["leakage_shares"]
    lines += [f"The kept sizing was run at every point of its junction grid, and once with every set shrunk "
              f"to 0.1 % (leakage off). The worst box TC over the grid is {_f(worst, 4)} ppm/C, against the "
              f"design target of {target:g} ppm/C and the row's {TC_LIMIT:g} ppm/C: the "
              + ("target is met." if final["met_target"] else "target is missed.")
              + f" The leakage at ss and 85 C is {_f(shares_hot['vp'] * 100)} % of the branch at VP and "
              f"{_f(shares_hot['vref'] * 100)} % at VREF, against 3 %: the bound is "
              + ("met." if final["met_share"] else "missed."), ""]
    rows = []
    for corner in CORNERS:
        drawn = summary["tc_ppm_per_c"][corner]
        rows.append([corner, _f(drawn, 4), _f(final["without_leakage"][corner], 4), _f(final["robust"][corner], 4),
                     final["worst_point"][corner]])
    lines += _table(["corner", "TC, drawn (ppm/C)", "leakage off", "worst over the grid", "at scales"], rows)
    lines += ["Box TC in ppm/C at every point of the grid:", ""]
    points = sorted({key.split(" ", 1)[1] for key in summary["tc_by_scale"]} - {"off"})
    lines += _table(["scales", *CORNERS],
                    [[point, *(_f(summary["tc_by_scale"][f"{corner} {point}"], 4) for corner in CORNERS)]
                     for point in points])
    if final["met_target"] and final["met_share"]:
        return lines
    parts = final["shares"]
    lines += [f"The worst figure of {_f(parts['worst'], 4)} ppm/C is taken apart as follows. With the leakage "
              f"off, the best corner keeps {_f(parts['curvature'], 4)} ppm/C, the curvature of VREF over "
              f"temperature. The other corners add {_f(parts['spread'], 4)} ppm/C to it with the leakage off "
              f"(corner spread), and the leakage over the junction grid "
              + (f"adds {_f(parts['leakage'], 4)} ppm/C." if parts["leakage"] >= 0 else
                 f"takes {_f(-parts['leakage'], 4)} ppm/C off, since M3's width was chosen with the "
                 "junctions in place."), ""]
    curves = final["curves"]
    temps = list(next(iter(curves.values())))
    drawn_point = point_name(NOMINAL)
    columns = []
    for corner in CORNERS:
        columns += [(f"{corner} {drawn_point}", f"{corner} drawn"), (f"{corner} off", f"{corner} off"),
                    (f"{corner} {final['worst_point'][corner]}", f"{corner} worst")]
    lines += ["VREF against temperature at 3.3 V on the drawn junctions, with the leakage off, and at each "
              "corner's worst grid point:", ""]
    lines += _table(["temp (C)", *(f"{label} (mV)" for _, label in columns)],
                    [[temp, *(_f(curves[key][temp], 5) for key, _ in columns)] for temp in temps])
    attempts = report.get("attempts")
    if attempts:
        found = [(worst, "the kept sizing")] + [(row["worst"], f"attempt {row['name']}") for row in attempts
                                                 if row["worst"] == row["worst"]]
        best, where = min(found)
        lines += ["Attempts", "~~~~~~~~", ""]
        lines += ["The study then ran three attempts on the kept sizing, each with a different means against "
                  "the leakage share, every trial at tt, ss and ff and at each point of the junction grid. The "
                  "table gives the best trial of each by its worst figure, with its leakage share at ss and "
                  "85 C, the bounds of the search that it misses (on the drawn junctions) and its floorplan. "
                  f"The best robust figure found is {_f(best, 4)} ppm/C, by {where}, against the target of "
                  f"{target:g} ppm/C.", ""]
        lines += _table(["attempt", "change", "run", "worst TC over the grid (ppm/C)", "box TC, drawn (ppm/C)",
                         "leakage share VP / VREF (%)", "floorplan (um2)", "bounds missed"],
                        [[row["name"], row["change"], row["run"], _f(row["worst"], 4),
                          ", ".join(f"{corner} {_f(value, 4)}" for corner, value in row.get("tc", {}).items()),
                          " / ".join(_f(row["shares"][node] * 100) for node in ("vp", "vref"))
                          if row.get("shares") else "",
                          _f(row.get("area", math.nan), 4), row["rows"]]
                         for row in attempts])
    return lines


def comparison_section(report: dict) -> list[str]:
    """Variants C and D side by side, each after its own search, K sweep, CO and CR and start-up."""
    found = report.get("stage_two")
    if not found:
        return []
    names = sorted(found)
    lines = ["Variants C and D", "----------------", ""]
    lines += ["Stage two was sized twice on the kept stage-one configuration: as variant C, with M2 and M4 "
              "each in a p-well on its source inside the pocket on VO, and as variant D, with M2 alone in "
              "that pocket and M4 in the substrate with its body on VSS. Each went through the same search, "
              "grid, M4 width, K sweep, choice of CO and CR and start-up runs, and every figure below is from "
              "that variant's own final run in this run of ``make sizing``. The leakage share is the junction "
              "leakage of the node over its branch at ss and 85 C, the larger of 1.2 and 3.3 V. PSRR is the "
              "worst of tt, ss and ff with both paths, and start-up is the settle time at ss and 0 C with the "
              "MIM capacitance high.", ""]

    def by_corner(values, digits=4):
        return " / ".join(_f(values[corner], digits) for corner in CORNERS)

    rows = [
        ["box TC tt / ss / ff, drawn (ppm/C)", *(by_corner(found[name]["tc"]) for name in names)],
        ["worst box TC over the grid (ppm/C)", *(_f(found[name]["worst"], 4) for name in names)],
        *[[f"worst at {corner}, at scales", *(f"{_f(found[name]['robust'][corner], 4)} at "
                                             f"{found[name]['worst_point'][corner]}" for name in names)]
          for corner in CORNERS],
        ["leakage share at VP, ss, 85 C (%)", *(_f(found[name]["shares"]["vp"] * 100) for name in names)],
        ["leakage share at VREF, ss, 85 C (%)", *(_f(found[name]["shares"]["vref"] * 100) for name in names)],
        ["LS at 27 C, tt / ss / ff (ppm/V)", *(by_corner(found[name]["ls"]) for name in names)],
        ["LS at 85 C, tt / ss / ff (ppm/V)", *(by_corner(found[name]["ls_hot"]) for name in names)],
        ["PSRR, MIM high (dB)", *(_f(found[name]["psrr"]["high"], 4) for name in names)],
        ["PSRR, MIM low (dB)", *(_f(found[name]["psrr"]["low"], 4) for name in names)],
        ["current at 27 C, tt / ss / ff (pA)", *(by_corner(found[name]["current"]) for name in names)],
        ["current at 85 C, tt / ss / ff (pA)", *(by_corner(found[name]["current_hot"]) for name in names)],
        ["start-up at ss, 0 C (ms)", *(_f(next(value["settle_ms"] for key, value in found[name]["startup"].items()
                                                if key.startswith("ss 0 C")), 4) for name in names)],
        ["CO / CR units", *(f"{found[name]['capacitors']['co']} / {found[name]['capacitors']['cr']}"
                            for name in names)],
        ["floorplan (um2)", *(_f(found[name]["area"], 4) for name in names)],
        ["M2, M3 (W/L in um)", *(f"{found[name]['genes']['m2_w']:g}/{found[name]['genes']['m2_l']:g}, "
                                 f"{found[name]['genes']['m3_w']:g}/{found[name]['genes']['m3_l']:g}"
                                 for name in names)],
    ]
    lines += _table(["figure", *(f"variant {name}" for name in names)], rows)
    kept = report["stage_two_kept"]
    lines += [f"Variant {kept} has the lower worst figure over the grid and is kept."
              + ("" if len(names) > 1 else " Only one stage-two variant was sized."), ""]
    return lines


def floorplan_section(report: dict) -> list[str]:
    area = report["final"]["area"]
    width, height = area["outline_um"]
    lines = ["Floorplan estimate", "------------------", ""]
    lines += [f"The area bound of the search is the outline of a floorplan of the drawn primitives: every "
              f"device in the substrate with its guard ring, and every pocket with its rings and half the "
              f"deep n-well spacing, placed in rows with a channel of six tracks on metal 1 and metal 2 "
              f"between neighbours and between rows. Each box may be turned, and the smallest outline over "
              f"every turn and row width is kept. For the kept sizing the outline is {_f(width, 5)} x "
              f"{_f(height, 5)} um, {_f(area['total'], 5)} um2, against {_f(AREA_BUDGET, 4)} um2; the boxes "
              f"alone cover {_f(area['drawn'], 5)} um2. The capacitor plates lie over the outline and may not "
              "exceed it.", ""]
    rows = [[", ".join(shelf["names"]), _f(shelf["width_um"], 5), _f(shelf["height_um"], 5)]
            for shelf in area["shelves"]]
    lines += _table(["row, left to right", "width (um)", "height (um)"], rows)
    lines += _table(["box", "width (um)", "height (um)", "turned"],
                    [[name, _f(w, 5), _f(h, 5), "yes" if name in area["turned"] else "no"]
                     for name, (w, h) in area["boxes_um"].items()])
    return lines
