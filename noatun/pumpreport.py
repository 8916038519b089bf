# ==============================================================================
# pumpreport.py  JSON and text report of the charge pump runs
# ==============================================================================

from noatun import pumpcheck
from noatun.report import grid, heading


def results(pump_input, figures, currents, margins, early, loops, note):
    least = pumpcheck.least_margin(margins)
    return {
        "note":    note,
        "source":  pump_input.source,
        "sizing":  figures,
        "currents": [dict(corner=current.corner, predicted_a=current.predicted,
                          up_a=current.up, dn_a=current.dn, signed_a=current.signed,
                          up_error_pct=100 * current.errors[0],
                          dn_error_pct=100 * current.errors[1], agrees=current.agrees)
                     for current in currents],
        "replica": [dict(corner=margin.corner, code=margin.code, control_v=margin.control,
                         state=margin.state, crossover_hz=margin.crossover,
                         margin_deg=margin.margin, stable=margin.stable)
                    for margin in margins],
        "least_replica_margin": dict(corner=least.corner, code=least.code,
                                     control_v=least.control, state=least.state,
                                     margin_deg=least.margin),
        "offset":  early,
        "loop":    [dict(point=result.point,
                         predicted_crossover_hz=result.predicted_crossover,
                         measured_crossover_hz=result.measured_crossover,
                         predicted_margin_deg=result.predicted_margin,
                         measured_margin_deg=result.measured_margin,
                         agrees=result.agrees)
                    for result in loops],
    }


def text(data):
    sizing = data["sizing"]
    currents = [(row["corner"], f"{row['predicted_a'] * 1e6:.3f}", f"{row['up_a'] * 1e6:.3f}",
                 f"{row['dn_a'] * 1e6:.3f}", f"{row['up_error_pct']:+.2f}",
                 f"{row['dn_error_pct']:+.2f}", "agrees" if row["agrees"] else "DISAGREES")
                for row in data["currents"]]

    corners = []
    for name in dict.fromkeys(row["corner"] for row in data["replica"]):
        rows  = [row for row in data["replica"] if row["corner"] == name]
        least = min(rows, key=lambda row: row["margin_deg"])
        corners.append((name, f"{min(row['crossover_hz'] for row in rows) / 1e6:.2f}",
                        f"{max(row['crossover_hz'] for row in rows) / 1e6:.2f}",
                        f"{least['margin_deg']:.1f}",
                        f"code {least['code']}, {least['state']} at {least['control_v']:g} V"))

    loops = [(row["point"], f"{row['predicted_crossover_hz'] / 1e6:.3f}",
              f"{row['measured_crossover_hz'] / 1e6:.3f}", f"{row['predicted_margin_deg']:.2f}",
              f"{row['measured_margin_deg']:.2f}", "agrees" if row["agrees"] else "DISAGREES")
             for row in data["loop"]]

    offset = data["offset"]
    title  = f"Charge pump of {data['source']}"
    return "\n".join([
        *heading(data["note"], title),
        f"The pump is sized from the loop of {sizing['loop_source']}, whose pump current is "
        f"{sizing['pump_current_a'] * 1e6:.3f} uA at the nominal code {sizing['nominal_code']}. "
        f"One unit leg and the reference carry {sizing['unit_current_a'] * 1e6:.3f} uA. "
        "Table 1 compares that current with the UP and DN currents of the pump bench "
        f"(schematic, 0.6 V), within {pumpcheck.CURRENT_TOLERANCE:.0%}.",
        "",
        grid(("Corner", "Predicted uA", "UP uA", "DN uA", "UP error %", "DN error %",
              "Verdict"), currents),
        "",
        "Table 2 gives the replica loop at every corner, over the four codes, UP or DN on, "
        "and a control voltage of 0.3 V, 0.6 V and 0.9 V. The loop is broken at the "
        "amplifier's replica inputs, and each margin must reach "
        f"{pumpcheck.MARGIN_MINIMUM:g} deg.",
        "",
        grid(("Corner", "Crossover min MHz", "Crossover max MHz", "Least margin deg", "At"),
             corners),
        "",
        "Table 3 repeats the .ac run of the linearised loop with the signed pump current "
        "measured at each corner and the drawn filter at that corner, against the loop "
        "algebra with the same current, within 5 % of crossover and 3 deg of margin.",
        "",
        grid(("Corner", "Predicted MHz", "Measured pump MHz", "Predicted deg",
              "Measured pump deg", "Verdict"), loops),
        "",
        "With ref and fb in phase at tt (benches/offset.sp on the schematics of pfd, bias and "
        "charge_pump, 61 ns), the net "
        f"charge into the filter over the last period is {offset['charge_fc']:.3f} fC, which "
        f"implies a static phase offset of {offset['offset_ps']:.1f} ps. The charge moved by "
        f"{offset['settle_fc']:.3f} fC from the period before.",
        "",
    ])
