use super::deck::{ramp_ns, DELAY_THRESHOLD, LOADS_PF, SLEWS_NS, SLEW_HIGH, SLEW_LOW};
use super::figures::{CellFigures, Grid};
use super::Corner;
use std::fmt::Write;

const DELAY_TEMPLATE: &str = "delay_5x5";
const ENERGY_TEMPLATE: &str = "energy_5x5";
const WAVEFORM_TEMPLATE: &str = "ramp";
const WAVEFORM_VOLTAGES: [f64; 5] = [0.0, SLEW_LOW, DELAY_THRESHOLD, SLEW_HIGH, 1.0];

pub fn number(value: f64) -> String {
    let text = format!("{value:.6e}");
    let parsed: f64 = text.parse().expect("formatted number");
    let plain = format!("{parsed}");
    if plain.len() <= 12 {
        plain
    } else {
        text
    }
}

fn list(values: &[f64]) -> String {
    values.iter().map(|value| number(*value)).collect::<Vec<_>>().join(", ")
}

pub fn library(corner: &Corner, command: &str, cells: &[CellFigures], bare: &[(&str, f64)]) -> String {
    let mut text = String::new();
    let name = format!("flatch_{}", corner.name);
    let _ = writeln!(text, "/* Written by {command}; from the netlists of signoff extract, in ngspice at corner {}. */", corner.name);
    let _ = writeln!(text, "library ({name}) {{");
    for line in [
        "delay_model : table_lookup;",
        "time_unit : \"1ns\";",
        "voltage_unit : \"1V\";",
        "current_unit : \"1uA\";",
        "pulling_resistance_unit : \"1kohm\";",
        "leakage_power_unit : \"1pW\";",
        "capacitive_load_unit (1, pf);",
    ] {
        let _ = writeln!(text, "  {line}");
    }

    // THRESHOLDS
    let percent = |share: f64| number(share * 100.0);
    for edge in ["rise", "fall"] {
        let _ = writeln!(text, "  input_threshold_pct_{edge} : {};", percent(DELAY_THRESHOLD));
        let _ = writeln!(text, "  output_threshold_pct_{edge} : {};", percent(DELAY_THRESHOLD));
        let _ = writeln!(text, "  slew_lower_threshold_pct_{edge} : {};", percent(SLEW_LOW));
        let _ = writeln!(text, "  slew_upper_threshold_pct_{edge} : {};", percent(SLEW_HIGH));
    }
    let _ = writeln!(text, "  slew_derate_from_library : 1;");

    // CONDITIONS
    let _ = writeln!(text, "  nom_process : 1;");
    let _ = writeln!(text, "  nom_temperature : {};", number(corner.temp));
    let _ = writeln!(text, "  nom_voltage : {};", number(corner.vdd));
    let _ = writeln!(text, "  operating_conditions ({name}) {{");
    let _ = writeln!(text, "    process : 1;\n    temperature : {};\n    voltage : {};\n  }}", number(corner.temp), number(corner.vdd));
    let _ = writeln!(text, "  default_operating_conditions : {name};");

    // TEMPLATES
    let slews = list(&SLEWS_NS);
    let loads = list(&LOADS_PF);
    let voltages = list(&WAVEFORM_VOLTAGES);
    let templates = [
        ("lu_table_template", DELAY_TEMPLATE, "input_net_transition", "total_output_net_capacitance", &loads),
        ("power_lut_template", ENERGY_TEMPLATE, "input_transition_time", "total_output_net_capacitance", &loads),
        ("lu_table_template", WAVEFORM_TEMPLATE, "input_net_transition", "normalized_voltage", &voltages),
    ];
    for (kind, template, first, second, index_2) in templates {
        let _ = writeln!(text, "  {kind} ({template}) {{");
        let _ = writeln!(text, "    variable_1 : {first};\n    variable_2 : {second};");
        let _ = writeln!(text, "    index_1 (\"{slews}\");\n    index_2 (\"{index_2}\");\n  }}");
    }

    // DRIVER WAVEFORM
    // A straight ramp, the same one that the characteriser drives.
    let _ = writeln!(text, "  normalized_driver_waveform ({WAVEFORM_TEMPLATE}) {{");
    let _ = writeln!(text, "    index_1 (\"{slews}\");\n    index_2 (\"{voltages}\");");
    let _ = writeln!(text, "    values ( \\");
    let rows: Vec<String> = SLEWS_NS
        .iter()
        .map(|slew| format!("      \"{}\"", list(&WAVEFORM_VOLTAGES.map(|share| share * ramp_ns(*slew)))))
        .collect();
    let _ = writeln!(text, "{} \\\n    );\n  }}", rows.join(", \\\n"));

    for cell in cells {
        write_cell(&mut text, cell);
    }
    for (cell, area) in bare {
        let _ = writeln!(text, "  cell ({cell}) {{");
        let _ = writeln!(text, "    area : {};", number(*area));
        let _ = writeln!(text, "    dont_touch : true;\n    dont_use : true;\n    cell_leakage_power : 0;\n  }}");
    }
    text.push_str("}\n");
    text
}

fn table(text: &mut String, kind: &str, template: &str, grid: &Grid) {
    let _ = writeln!(text, "        {kind} ({template}) {{");
    let rows: Vec<String> = grid.iter().map(|row| format!("            \"{}\"", list(row))).collect();
    let _ = writeln!(text, "          values ( \\\n{} \\\n          );", rows.join(", \\\n"));
    let _ = writeln!(text, "        }}");
}

fn write_cell(text: &mut String, cell: &CellFigures) {
    let spec = &cell.spec;
    let _ = writeln!(text, "  cell ({}) {{", cell.spec.name);
    let _ = writeln!(text, "    area : {};", number(cell.area_um2));
    let _ = writeln!(text, "    cell_leakage_power : {};", number(cell.cell_leakage_pw));
    for (when, value) in &cell.leakage_pw {
        let _ = writeln!(text, "    leakage_power () {{\n      when : \"{when}\";\n      value : {};\n    }}", number(*value));
    }
    for pin in &cell.pins {
        let _ = writeln!(text, "    pin ({}) {{", pin.pin);
        let _ = writeln!(text, "      direction : input;");
        let _ = writeln!(text, "      capacitance : {};", number(pin.rise_pf.max(pin.fall_pf)));
        let _ = writeln!(text, "      rise_capacitance : {};", number(pin.rise_pf));
        let _ = writeln!(text, "      fall_capacitance : {};", number(pin.fall_pf));
        let _ = writeln!(text, "    }}");
    }
    let _ = writeln!(text, "    pin ({}) {{", spec.output);
    let _ = writeln!(text, "      direction : output;");
    let _ = writeln!(text, "      function : \"{}\";", spec.function);
    for arc in &cell.arcs {
        let _ = writeln!(text, "      timing () {{");
        let _ = writeln!(text, "        related_pin : \"{}\";", arc.pin);
        if let Some(when) = &arc.when {
            let _ = writeln!(text, "        when : \"{when}\";");
            let _ = writeln!(text, "        sdf_cond : \"{}\";", sdf_condition(when));
        }
        let _ = writeln!(text, "        timing_sense : {};", arc.sense.liberty());
        let _ = writeln!(text, "        timing_type : combinational;");
        table(text, "cell_rise", DELAY_TEMPLATE, &arc.cell_rise);
        table(text, "rise_transition", DELAY_TEMPLATE, &arc.rise_transition);
        table(text, "cell_fall", DELAY_TEMPLATE, &arc.cell_fall);
        table(text, "fall_transition", DELAY_TEMPLATE, &arc.fall_transition);
        let _ = writeln!(text, "      }}");
    }
    for arc in &cell.arcs {
        let Some((rise, fall)) = &arc.power else { continue };
        let _ = writeln!(text, "      internal_power () {{");
        let _ = writeln!(text, "        related_pin : \"{}\";", arc.pin);
        if let Some(when) = &arc.when {
            let _ = writeln!(text, "        when : \"{when}\";");
        }
        table(text, "rise_power", ENERGY_TEMPLATE, rise);
        table(text, "fall_power", ENERGY_TEMPLATE, fall);
        let _ = writeln!(text, "      }}");
    }
    let _ = writeln!(text, "    }}\n  }}");
}

/// Liberty's when as an SDF condition: "A&!B" gives "(A == 1'b1) && (B == 1'b0)".
pub fn sdf_condition(when: &str) -> String {
    let terms: Vec<String> = when
        .split('&')
        .map(|term| match term.strip_prefix('!') {
            Some(pin) => format!("({pin} == 1'b0)"),
            None => format!("({term} == 1'b1)"),
        })
        .collect();
    terms.join(" && ")
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn numbers_are_short_and_exact_to_six_places() {
        assert_eq!(number(0.01), "0.01");
        assert_eq!(number(1.2345678e-5), "1.234568e-5");
        assert_eq!(number(0.0012345678), "0.001234568");
        assert_eq!(number(1.2345678e-9), "1.234568e-9");
        assert_eq!(number(25.0), "25");
    }

    #[test]
    fn sdf_conditions() {
        assert_eq!(sdf_condition("B"), "(B == 1'b1)");
        assert_eq!(sdf_condition("A&!B"), "(A == 1'b1) && (B == 1'b0)");
    }
}
