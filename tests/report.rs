use std::process::Command;

#[test]
fn report_areas_match_hand_calculation() {
    let folder = std::path::Path::new(env!("CARGO_TARGET_TMPDIR")).join("report");
    let _ = std::fs::remove_dir_all(&folder);
    let report = folder.join("cells.md");
    let output = Command::new(env!("CARGO_BIN_EXE_flatch"))
        .args(["cells", "fl_inv_1", "--build"])
        .arg(&folder)
        .arg("--report")
        .arg(&report)
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .output()
        .expect("flatch runs");
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let text = std::fs::read_to_string(&report).expect("report written");

    // ours: 3 sites of 0.48 um by 3.36 um; the kit's inverter: 3 of its 0.48 um sites by 3.78 um
    assert!(text.contains("| `fl_inv_1` | 3 | 4.8384 | sg13g2_inv_1 | 5.4432 | sat | relaxation |"), "{text}");
    assert!(text.contains("| `fl_inv_1` | `place_w2_0.pbtxt` | 2 | cp-sat | unsat |"), "{text}");
}
