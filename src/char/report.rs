use super::deck::{LOADS_PF, MIDDLE, SLEWS_NS};
use super::figures::CellFigures;
use super::CornerResult;
use crate::liberty::{self, Group};
use crate::{Error, Result};
use std::fmt::Write;
use std::path::Path;

const BUDGET_SECONDS: u32 = 120;

// KIT CELLS AND LIBERTY
pub const KIT_CELLS: &[(&str, &str)] = &[
    ("fl_inv_1", "sg13g2_inv_1"),
    ("fl_dlhq_1", "sg13g2_dlhq_1"),
    ("fl_xnor2_1", "sg13g2_xnor2_1"),
    ("fl_dly4_1", "sg13g2_dlygate4sd3_1"),
    ("fl_buf_2", "sg13g2_buf_2"),
    ("fl_fill_1", "sg13g2_fill_1"),
    ("fl_dlclkp_1", "sg13g2_lgcp_1"),
    ("fl_ckmux2_1", "sg13g2_mux2_1"),
];

pub fn kit_cell(ours: &str) -> Option<&'static str> {
    KIT_CELLS.iter().find(|(name, _)| *name == ours).map(|(_, kit)| *kit)
}

pub fn kit_liberty(pdk_root: &Path, corner: &str) -> Result<std::path::PathBuf> {
    let file = match corner {
        "tt" => "sg13g2_stdcell_typ_1p20V_25C.lib",
        "ss" => "sg13g2_stdcell_slow_1p08V_125C.lib",
        other => return Err(Error(format!("the kit ships no Liberty for corner {other}"))),
    };
    Ok(pdk_root.join("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib").join(file))
}

/// One figure of ours beside the kit's at the same slew and load.
#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub figure: String,
    pub unit: &'static str,
    pub ours: f64,
    pub kit: f64,
}

fn kit_table(library: &Group, group: Option<&Group>, kind: &str, what: &str) -> Result<f64> {
    let group = group.ok_or_else(|| Error(format!("kit: no {what}")))?;
    let table = liberty::table_in(library, group, kind).map_err(|problem| Error(format!("kit: {what}: {problem}")))?;
    Ok(table.at(SLEWS_NS[MIDDLE], LOADS_PF[MIDDLE]))
}

/// Our middle grid entries beside the kit's tables read at the same point.
pub fn rows(ours: &CellFigures, library: &Group, kit: &str) -> Result<Vec<Row>> {
    let spec = &ours.spec;
    let cell = library.child("cell", kit).ok_or_else(|| Error(format!("kit Liberty has no {kit}")))?;
    let mut found = Vec::new();
    let middle = |grid: &super::figures::Grid| grid[MIDDLE][MIDDLE];

    // DELAYS AND SLEWS
    for arc in ours.arcs.iter().filter(|arc| arc.when.is_none()) {
        let timing = liberty::timing(cell, spec.output, &arc.pin, None);
        let what = format!("{kit} {} to {}", arc.pin, spec.output);
        for (kind, label, grid) in [
            ("cell_rise", "rise delay", &arc.cell_rise),
            ("cell_fall", "fall delay", &arc.cell_fall),
            ("rise_transition", "rise slew", &arc.rise_transition),
            ("fall_transition", "fall slew", &arc.fall_transition),
        ] {
            found.push(Row {
                figure: format!("{} to {} {label}", arc.pin, spec.output),
                unit: "ps",
                ours: middle(grid) * 1e3,
                kit: kit_table(library, timing, kind, &what)? * 1e3,
            });
        }
    }

    // ENERGY
    for arc in ours.arcs.iter() {
        let Some((rise, fall)) = &arc.power else { continue };
        let group = liberty::internal_power(cell, spec.output, &arc.pin, arc.when.as_deref());
        let what = format!("{kit} {} energy", arc.pin);
        let kit_energy = kit_table(library, group, "rise_power", &what)? + kit_table(library, group, "fall_power", &what)?;
        let label = match &arc.when {
            Some(when) => format!("{} energy, rise plus fall, when {when}", arc.pin),
            None => format!("{} energy, rise plus fall", arc.pin),
        };
        found.push(Row { figure: label, unit: "fJ", ours: (middle(rise) + middle(fall)) * 1e3, kit: kit_energy * 1e3 });
    }

    // PINS AND LEAKAGE
    for pin in &ours.pins {
        let kit_pin = cell.child("pin", &pin.pin).ok_or_else(|| Error(format!("{kit}: no pin {}", pin.pin)))?;
        let kit_capacitance = kit_pin.number("capacitance").map_err(Error)?;
        found.push(Row { figure: format!("{} capacitance", pin.pin), unit: "fF", ours: pin.rise_pf.max(pin.fall_pf) * 1e3, kit: kit_capacitance * 1e3 });
    }
    let states = cell.children("leakage_power").map(|group| group.number("value").map(|value| ((), value)).map_err(Error)).collect::<Result<Vec<_>>>()?;
    let kit_leakage = super::figures::worst(states, &format!("{kit} leakage"))?.1;
    found.push(Row { figure: "leakage, worst state".into(), unit: "pW", ours: ours.cell_leakage_pw, kit: kit_leakage });
    Ok(found)
}

pub fn write(results: &[CornerResult], pdk_root: &Path, command: &str, when: &str) -> Result<String> {
    let mut text = String::new();
    let _ = writeln!(text, "# Characterisation\n");
    let _ = writeln!(
        text,
        "Written by `{command}`, the command of `make char-report`, on {when}. Each cell's figures are ours at the middle point of the grid ({} ns input slew, {} pF load), from the netlists that `signoff extract` writes, beside the kit's own Liberty read at the same slew and load by bilinear interpolation. The ratio is ours over the kit's.\n",
        SLEWS_NS[MIDDLE], LOADS_PF[MIDDLE]
    );
    let _ = writeln!(text, "## Runs\n\n| Corner | Cell | Runs | Limit |\n|---|---|---|---|");
    for result in results {
        for (cell, runs, limit) in &result.runs {
            let _ = writeln!(text, "| {} | `{cell}` | {runs} | {limit} |", result.corner.name);
        }
    }
    let total: usize = results.iter().flat_map(|result| result.runs.iter().map(|(_, runs, _)| runs)).sum();
    let seconds: f64 = results.iter().map(|result| result.seconds).sum();
    let _ = writeln!(
        text,
        "\n{total} ngspice runs in {seconds:.0} s on {} workers, one thread each. The budget for the three combinational cells at both corners is {BUDGET_SECONDS} s on this machine.",
        crate::proof::workers()
    );

    for result in results {
        let path = kit_liberty(pdk_root, &result.corner.name)?;
        let library = liberty::read(&path).map_err(Error)?;
        let _ = writeln!(
            text,
            "\n## Corner {} ({} V, {} C)\n\nThe kit's figures are from `{}`.",
            result.corner.name,
            result.corner.vdd,
            result.corner.temp,
            path.file_name().and_then(|name| name.to_str()).unwrap_or("?")
        );
        for ours in &result.cells {
            let Some(kit) = kit_cell(ours.spec.name) else { continue };
            let _ = writeln!(text, "\n### `{}` beside `{kit}`\n\n| Figure | Unit | Ours | Kit | Ratio |\n|---|---|---|---|---|", ours.spec.name);
            for row in rows(ours, &library, kit)? {
                let _ = writeln!(text, "| {} | {} | {:.2} | {:.2} | {:.3} |", row.figure, row.unit, row.ours, row.kit, row.ours / row.kit);
            }
        }
    }
    Ok(text)
}
