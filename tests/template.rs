mod common;

use common::{kit_rules_with, pdk_root};
use flatch::rules::Rules;
use flatch::template::Template;

fn kit() -> Template {
    Template::derive(&Rules::load(&pdk_root(), "ihp-sg13g2").unwrap()).unwrap()
}

#[test]
fn template_fixed_numbers() {
    let t = kit();
    assert_eq!((t.height, t.site, t.pitch), (3360, 480, 420));
}

#[test]
fn template_matches_hand_calculation() {
    let t = kit();
    // 2 (0.42 - 0.19/2 - 0.01 - 0.18)
    assert_eq!(t.rail_width, 270);
    // 0.18 + 0.18/2
    assert_eq!(t.band_limit, 270);
    assert_eq!(t.gate_track, 3);
    // 1.26 - 0.16/2 - 0.14
    assert_eq!(t.n_band, (270, 1040));
    assert_eq!(t.p_band, (1660, 3090));
    assert_eq!(t.np_gap, 620);
    assert_eq!(t.nwell_edge, 1350);
    assert_eq!(t.psd_edge, 1350);
    assert_eq!((t.active_side, t.poly_side, t.metal1_side), (105, 90, 90));
    // NW.c - 0.27, NW.c - Act.b/2, pSD.i - 0.27, pSD.c - Act.b/2
    assert_eq!((t.nwell_top, t.nwell_side, t.psd_top, t.psd_side), (40, 205, 30, 75));
    assert_eq!((t.tie_width, t.tie_length), (300, 410));
    assert_eq!(t.ntie_side, 105);
    assert_eq!((t.gate_pitch, t.trunk_width, t.pin_reach), (480, 210, 145));
    assert_eq!((t.active_extension, t.poly_to_active), (230, 70));
}

#[test]
fn template_tap_distance_from_latch_up_rules() {
    let t = kit();
    // min(LU.a, LU.b) = 20 um, less half of a two-site tap
    assert_eq!(t.tap_sites, 2);
    assert_eq!(t.tap_distance, 19_520);
    let shorter = Template::derive(&kit_rules_with("LU_b", Some(19.995))).unwrap();
    assert_eq!(shorter.tap_distance, 19_515);
    let longer_a = Template::derive(&kit_rules_with("LU_a", Some(20.005))).unwrap();
    assert_eq!(longer_a.tap_distance, 19_520);
}

#[test]
fn template_one_grid_step_moves_each_number_the_safe_way() {
    let wider_space = Template::derive(&kit_rules_with("M1_b", Some(0.185))).unwrap();
    assert_eq!(wider_space.rail_width, 260);
    assert_eq!(wider_space.metal1_side, 95);

    let wider_enclosure = Template::derive(&kit_rules_with("NW_c", Some(0.315))).unwrap();
    assert_eq!((wider_enclosure.nwell_top, wider_enclosure.nwell_side), (45, 210));
    assert_eq!(wider_enclosure.np_gap, 625);

    let longer_endcap = Template::derive(&kit_rules_with("Gat_c", Some(0.185))).unwrap();
    assert_eq!(longer_endcap.band_limit, 275);
    assert_eq!(longer_endcap.p_band.1, 3085);

    let wider_psd = Template::derive(&kit_rules_with("pSD_c", Some(0.185))).unwrap();
    assert_eq!((wider_psd.psd_side, wider_psd.ntie_side), (80, 110));

    let larger_active = Template::derive(&kit_rules_with("Act_d", Some(0.1231))).unwrap();
    assert_eq!(larger_active.tie_length, 415);
}

#[test]
fn template_fails_where_a_rule_leaves_no_room() {
    let problem = Template::derive(&kit_rules_with("NW_f", Some(1.0))).unwrap_err().to_string();
    assert!(problem.contains("NW.f"), "{problem}");
}

#[test]
fn template_views_name_the_site() {
    let t = kit();
    assert!(t.site_lef().contains("SITE FlatchSite") && t.site_lef().contains("SIZE 0.480 BY 3.360"));
    assert!(t.tracks_tcl().contains("set flatch_tap_distance 19.520"));
}

#[test]
fn template_tap_takes_the_larger_inset_either_way() {
    let t = kit();
    // pSD.b/2 = 0.155 against pSD.d - Act.b/2 = 0.075
    assert_eq!(t.tap_psd_inset, 155);
    let far_active = Template::derive(&kit_rules_with("pSD_d", Some(0.30))).unwrap();
    assert_eq!(far_active.tap_psd_inset, 195);
    let wide_space = Template::derive(&kit_rules_with("pSD_b", Some(0.32))).unwrap();
    assert_eq!(wide_space.tap_psd_inset, 160);

    // NWell top less NW.e = 3.16 against height less pSD overhang and pSD.d1 = 3.30
    assert_eq!(t.ntie_top, 3160);
    let deep_enclosure = Template::derive(&kit_rules_with("NW_e", Some(0.25))).unwrap();
    assert_eq!(deep_enclosure.ntie_top, 3150);
    let far_psd = Template::derive(&kit_rules_with("pSD_d1", Some(0.20))).unwrap();
    assert_eq!(far_psd.ntie_top, 3130);

    // the wider of the N tie and P tie margins sets the tap width
    let wide_ntie = Template::derive(&kit_rules_with("pSD_c", Some(0.42))).unwrap();
    assert_eq!((wide_ntie.ntie_side, wide_ntie.tap_sites), (345, 3));
    let wide_ptie = Template::derive(&kit_rules_with("pSD_b", Some(0.62))).unwrap();
    assert_eq!((wide_ptie.ptie_side, wide_ptie.tap_sites), (340, 3));
}
