use flatch::liberty::{self, Group, Table, Value};
use std::path::PathBuf;
use std::sync::OnceLock;

fn kit() -> &'static Group {
    static LIBRARY: OnceLock<Group> = OnceLock::new();
    LIBRARY.get_or_init(|| {
        let root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string());
        let path = PathBuf::from(root)
            .join("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib");
        liberty::read(&path).expect("kit liberty")
    })
}

fn parse_err(text: &str) -> String {
    liberty::parse(text).expect_err("garbled input must fail")
}

// KIT LIBRARY

#[test]
fn liberty_kit_inverter() {
    let library = kit();
    assert_eq!(library.args, ["sg13g2_stdcell_typ_1p20V_25C"]);
    let cell = library.child("cell", "sg13g2_inv_1").expect("sg13g2_inv_1");
    assert_eq!(cell.number("area").unwrap(), 5.4432);

    let timing = liberty::timing(cell, "Y", "A", None).expect("Y from A");
    let rise = liberty::table(library, timing.children("cell_rise").next().unwrap()).unwrap();
    assert_eq!(rise.index_1.len(), 7);
    assert_eq!(rise.index_2.len(), 7);

    // Third row, fourth entry of cell_rise in the file, at 0.174 ns and 0.0648 pF.
    assert_eq!((rise.index_1[2], rise.index_2[3]), (0.174, 0.0648));
    assert_eq!(rise.values[2][3], 0.285953);
    assert_eq!(rise.at(0.174, 0.0648), 0.285953);
    assert_eq!(rise.at(2.5074, 0.3), 2.05537);

    // Halfway from 0.0648 to 0.108 pF: (0.285953 + 0.405855) / 2 = 0.345904.
    assert!((rise.at(0.174, 0.0864) - 0.345904).abs() < 1e-9, "{}", rise.at(0.174, 0.0864));
}

#[test]
fn liberty_kit_xnor_when() {
    let library = kit();
    let cell = library.child("cell", "sg13g2_xnor2_1").expect("sg13g2_xnor2_1");
    let conditional = liberty::timing(cell, "Y", "A", Some("B")).expect("A to Y when B");
    let plain = liberty::timing(cell, "Y", "A", None).expect("A to Y without when");
    assert!(!std::ptr::eq(conditional, plain));
    assert_ne!(conditional, plain);
    assert_eq!(conditional.simple("timing_sense"), Some("positive_unate"));
    assert_eq!(plain.simple("timing_sense"), Some("non_unate"));
    assert_eq!(plain.simple("when"), None);
    assert!(liberty::timing(cell, "Y", "A", Some("A")).is_none());

    let power = liberty::internal_power(cell, "Y", "B", Some("!A")).expect("B power when !A");
    assert_eq!(power.simple("when"), Some("!A"));
    assert!(liberty::internal_power(cell, "Y", "B", None).unwrap().simple("when").is_none());
}

#[test]
fn liberty_kit_one_dimensional_and_scalar() {
    let library = kit();

    // A one-dimensional table keeps index_2 empty and gives each index_1 entry a row of one.
    let cell = library.child("cell", "sg13g2_dfrbp_1").expect("sg13g2_dfrbp_1");
    let pulse = cell
        .children("pin")
        .flat_map(|pin| pin.children("timing"))
        .find(|timing| timing.simple("timing_type") == Some("min_pulse_width"))
        .expect("min_pulse_width arc");
    let table = liberty::table(library, pulse.children("rise_constraint").next().unwrap()).unwrap();
    assert_eq!(table.index_1.len(), 4);
    assert!(table.index_2.is_empty());
    assert_eq!(table.values.len(), 4);
    assert!(table.values.iter().all(|row| row.len() == 1));
    assert_eq!(table.at(table.index_1[1], 99.0), table.values[1][0]);

    // A scalar table has no index and one value.
    let scalar = cell
        .children("pin")
        .flat_map(|pin| pin.children("internal_power"))
        .flat_map(|power| power.groups.iter())
        .find(|group| group.args == ["scalar"])
        .expect("scalar power table");
    let table = liberty::table(library, scalar).unwrap();
    assert_eq!(table, Table { index_1: vec![], index_2: vec![], values: vec![vec![0.0]] });
    assert_eq!(table.at(5.0, 5.0), 0.0);
}

// TABLES

const SMALL: &str = r#"library (small) {
  lu_table_template (T2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("10, 20");
  }
  cell (a) {
    cell_rise (T2) {
      index_2 ("10, 20");
      values ("1, 2", \
              "3, 5");
    }
  }
}
"#;

#[test]
fn liberty_table_takes_index_from_template() {
    let library = liberty::parse(SMALL).unwrap();
    let group = library.child("cell", "a").unwrap().children("cell_rise").next().unwrap();
    let table = liberty::table(&library, group).unwrap();
    assert_eq!(table.index_1, [1.0, 2.0]);
    assert_eq!(table.index_2, [10.0, 20.0]);
    assert_eq!(table.values, [[1.0, 2.0], [3.0, 5.0]]);
}

#[test]
fn liberty_table_extrapolates() {
    let library = liberty::parse(SMALL).unwrap();
    let group = library.child("cell", "a").unwrap().children("cell_rise").next().unwrap();
    let table = liberty::table(&library, group).unwrap();

    // Along index_1 at y = 20 the values are 2 and 5, so x = 3 gives 5 + (5 - 2) = 8.
    assert_eq!(table.at(3.0, 20.0), 8.0);

    // At x = 0, y = 10 the values are 1 and 3, so one step back gives 1 - 2 = -1.
    assert_eq!(table.at(0.0, 10.0), -1.0);

    // The surface is 1 + 2u + v + uv with u = x - 1 and v = (y - 10) / 10, so (3, 30) gives 11.
    assert_eq!(table.at(3.0, 30.0), 11.0);
}

// GARBLED INPUT

#[test]
fn liberty_unterminated_group() {
    let problem = parse_err("library (x) {\n  cell (a) {\n    area : 1;\n  \n}\n");
    assert!(problem.contains("line 1") && problem.contains("not closed"), "{problem}");
}

#[test]
fn liberty_values_row_count() {
    let text = SMALL.replace("\"3, 5\"", "\"3, 5, 7\"");
    let library = liberty::parse(&text).unwrap();
    let group = library.child("cell", "a").unwrap().children("cell_rise").next().unwrap();
    let problem = liberty::table(&library, group).unwrap_err();
    assert!(problem.contains("line 9"), "{problem}");
}

#[test]
fn liberty_bad_number() {
    let text = SMALL.replace("\"3, 5\"", "\"3, 5x\"");
    let library = liberty::parse(&text).unwrap();
    let group = library.child("cell", "a").unwrap().children("cell_rise").next().unwrap();
    let problem = liberty::table(&library, group).unwrap_err();
    assert!(problem.contains("line 9") && problem.contains("5x"), "{problem}");

    let library = liberty::parse("library (x) {\n  cell (a) {\n    area : 1.2.3;\n  }\n}\n").unwrap();
    let problem = library.child("cell", "a").unwrap().number("area").unwrap_err();
    assert!(problem.contains("line 2") && problem.contains("area"), "{problem}");
}

#[test]
fn liberty_unterminated_string() {
    let problem = parse_err("library (x) {\n  cell (a) {\n    when : \"A&B;\n  }\n}\n");
    assert!(problem.contains("line 3") && problem.contains("string"), "{problem}");
}

#[test]
fn liberty_syntax_errors_name_the_line() {
    for (text, line) in [
        ("library (x) {\n  area 1;\n}\n", "line 2"),
        ("library (x) {\n  fanout_length (1, , 2);\n}\n", "line 2"),
        ("library (x) {\n  area : 1\n}\n", "line 3"),
        ("library (x) {\n}\n}\n", "line 3"),
        ("library (x) {\n  /* open\n", "line 2"),
        ("library (x) {\n  a : \\ b;\n}\n", "line 2"),
        ("cell (x) {\n}\n", "line 1"),
        ("", "line 1"),
    ] {
        let problem = parse_err(text);
        assert!(problem.contains(line), "{text:?}: {problem}");
    }
}

#[test]
fn liberty_missing_file() {
    let path = PathBuf::from("tests/cases/liberty/missing.lib");
    let problem = liberty::read(&path).unwrap_err();
    assert!(problem.starts_with("tests/cases/liberty/missing.lib"), "{problem}");
}

// SELECTION

#[test]
fn liberty_child_picks_by_argument() {
    for (first, second) in [("a", "b"), ("b", "a")] {
        let text = format!(
            "library (x) {{\n  cell ({first}) {{ area : 1; }}\n  cell ({second}) {{ area : 2; }}\n  cell (a) {{ area : 3; }}\n}}\n"
        );
        let library = liberty::parse(&text).unwrap();
        let expected = |name: &str| if name == first { 1.0 } else { 2.0 };
        for name in ["a", "b"] {
            assert_eq!(library.child("cell", name).unwrap().number("area").unwrap(), expected(name));
        }
        assert!(library.child("cell", "c").is_none());
        assert_eq!(library.children("cell").count(), 3);
    }
}

#[test]
fn liberty_attributes_take_the_first() {
    for (first, second) in [("1", "2"), ("2", "1")] {
        let text = format!("library (x) {{\n  slope : {first};\n  slope : {second};\n  pair ({second}, \"{first} {second}\");\n}}\n");
        let library = liberty::parse(&text).unwrap();
        assert_eq!(library.simple("slope"), Some(first));
        assert_eq!(library.complex("pair").unwrap(), [second.to_string(), format!("{first} {second}")]);
        assert_eq!(library.attrs[0], ("slope".to_string(), Value::Simple(first.to_string())));
        assert!(library.complex("slope").is_none() && library.simple("pair").is_none());
    }
}

#[test]
fn liberty_arcs_picked_by_related_pin_and_when() {
    let arcs = [
        "timing () { related_pin : \"A\"; when : \"B\"; mark : 1; }",
        "timing () { related_pin : \"A\"; mark : 2; }",
        "timing () { related_pin : \"B\"; mark : 3; }",
    ];
    for order in [[0, 1, 2], [2, 1, 0], [1, 0, 2]] {
        let body: Vec<&str> = order.iter().map(|&at| arcs[at]).collect();
        let power = body.join("\n").replace("timing", "internal_power");
        let text = format!("library (x) {{\n cell (c) {{\n  pin (A) {{ }}\n  pin (Y) {{\n{}\n{power}\n  }}\n }}\n}}\n", body.join("\n"));
        let library = liberty::parse(&text).unwrap();
        let cell = library.child("cell", "c").unwrap();
        for pick in [liberty::timing, liberty::internal_power] {
            let mark = |related: &str, when: Option<&str>| pick(cell, "Y", related, when).map(|group| group.number("mark").unwrap());
            assert_eq!(mark("A", Some("B")), Some(1.0));
            assert_eq!(mark("A", None), Some(2.0));
            assert_eq!(mark("B", None), Some(3.0));
            assert_eq!(mark("B", Some("A")), None);
            assert_eq!(pick(cell, "A", "A", None), None);
        }
    }
}
