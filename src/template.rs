use crate::rules::Rules;
use crate::{error, Result};
use std::fmt::Write;

// SPECIFICATION
// The only numbers not read from the kit: eight Metal1 tracks of 0.42 um per row,
// a site one Metal2 pitch wide, and rails and pins on Metal1.
pub const TRACKS: i64 = 8;
pub const TRACK_PITCH: i64 = 420;
pub const SITE: i64 = 480;
pub const SITE_NAME: &str = "FlatchSite";
pub const TAP_CELL: &str = "fl_tap";

/// Every number of the cell template, in nanometres.
#[derive(Debug, Clone, PartialEq)]
pub struct Template {
    pub grid: i64,
    pub site: i64,
    pub pitch: i64,
    pub height: i64,

    // kit rules used by the models and the drawing
    pub gate_length: i64,
    pub poly_space: i64,
    pub poly_endcap: i64,
    pub poly_to_active: i64,
    pub active_space: i64,
    pub active_extension: i64,
    pub contact: i64,
    pub contact_space: i64,
    pub contact_in_active: i64,
    pub contact_in_poly: i64,
    pub poly_contact_to_active: i64,
    pub contact_to_gate: i64,
    pub metal1_width: i64,
    pub metal1_space: i64,
    pub metal1_endcap: i64,
    pub metal1_area: i64,
    pub metal1_wide_space: i64,
    pub metal1_wide_width: i64,
    pub metal1_wide_run: i64,
    pub via1: i64,
    pub via1_enclosure: i64,
    pub via1_endcap: i64,
    pub via1_space: i64,
    pub metal2_width: i64,
    pub metal2_space: i64,
    pub metal2_enclosure: i64,
    pub metal2_area: i64,
    pub metal2_length: i64,
    pub metal2_endcap: i64,

    // derived
    pub rail_width: i64,
    pub band_limit: i64,
    pub gate_track: i64,
    pub gate_y: i64,
    pub np_gap: i64,
    pub n_band: (i64, i64),
    pub p_band: (i64, i64),
    pub nwell_edge: i64,
    pub psd_edge: i64,
    pub active_side: i64,
    pub poly_side: i64,
    pub metal1_side: i64,
    pub nwell_top: i64,
    pub nwell_side: i64,
    pub psd_top: i64,
    pub psd_side: i64,
    pub gate_pad: i64,
    pub gate_pitch: i64,
    pub contact_pitch: i64,
    pub end_diffusion: i64,
    pub landing: i64,
    pub trunk_width: i64,
    pub pin_reach: i64,

    // fl_tap
    pub tie_width: i64,
    pub tie_length: i64,
    pub ntie_side: i64,
    pub ntie_top: i64,
    pub tap_psd_inset: i64,
    pub ptie_side: i64,
    pub ptie_bottom: i64,
    pub tap_sites: i64,
    pub tap_distance: i64,
}

fn half(value: i64) -> i64 {
    value / 2
}

impl Template {
    pub fn derive(rules: &Rules) -> Result<Template> {
        let grid = rules.nm("grid")?;
        if grid <= 0 {
            return error(format!("{}: key 'grid' must be positive", rules.path.display()));
        }
        let up = |value: i64| (value + grid - 1).div_euclid(grid) * grid;
        let down = |value: i64| value.div_euclid(grid) * grid;

        let pitch = TRACK_PITCH;
        let height = TRACKS * pitch;

        let gate_length = rules.nm("Gat_a")?;
        let poly_space = rules.nm("Gat_b")?;
        let poly_endcap = rules.nm("Gat_c")?;
        let poly_to_active = rules.nm("Gat_d")?;
        let active_space = rules.nm("Act_b")?;
        let active_extension = rules.nm("Act_c")?;
        let contact = rules.nm("Cnt_a")?;
        let contact_space = rules.nm("Cnt_b")?;
        let contact_in_active = rules.nm("Cnt_c")?;
        let contact_in_poly = rules.nm("Cnt_d")?;
        let poly_contact_to_active = rules.nm("Cnt_e")?;
        let contact_to_gate = rules.nm("Cnt_f")?;
        let metal1_width = rules.nm("M1_a")?;
        let metal1_space = rules.nm("M1_b")?;
        let metal1_endcap = rules.nm("M1_c1")?;
        let metal1_area = rules.nm2("M1_d")?;
        let metal1_wide_space = rules.nm("M1_e")?;
        let metal1_wide_width = rules.nm("M1_e_w")?;
        let metal1_wide_run = rules.nm("M1_e_cr")?;
        let via1 = rules.nm("V1_a")?;
        let via1_enclosure = rules.nm("V1_c")?;
        let via1_endcap = rules.nm("V1_c1")?;
        let via1_space = rules.nm("V1_b")?;
        let metal2_width = rules.nm("Mn_a")?;
        let metal2_space = rules.nm("Mn_b")?;
        let metal2_enclosure = rules.nm("Mn_c")?;
        let metal2_area = rules.nm2("Mn_d")?;

        // RAIL WIDTH: V1.a, V1.c, M1.b
        // A Via1 landing on track 1 keeps M1.b to the rail.
        let rail_width = down(2 * (pitch - half(via1) - via1_enclosure - metal1_space));

        // DEVICE BAND LIMIT: Gat.c, Gat.b
        // Poly endcaps of mirrored rows keep Gat.b across the shared edge.
        let band_limit = up(poly_endcap + half(poly_space));

        // GATE CONTACT TRACK: Cnt.a, Cnt.e, Cnt.b, Cnt.c
        // The lowest track that leaves the N band room for two contacts across a device.
        let two_contacts = 2 * contact + contact_space + 2 * contact_in_active;
        let gate_track = (1..TRACKS)
            .find(|track| track * pitch - half(contact) - poly_contact_to_active - band_limit >= two_contacts)
            .ok_or_else(|| crate::Error(format!("{}: no track leaves room for the N band", rules.path.display())))?;
        let gate_y = gate_track * pitch;

        // N TO P GAP: NW.d, NW.c
        let np_gap = up(rules.nm("NW_d")? + rules.nm("NW_c")?);

        // DEVICE BANDS: Cnt.e on both sides of the gate contact
        let n_top = down(gate_y - half(contact) - poly_contact_to_active);
        let n_band = (band_limit, n_top);
        let p_band = (n_top + np_gap, height - band_limit);
        if p_band.0 < up(gate_y + half(contact) + poly_contact_to_active) || p_band.1 <= p_band.0 {
            return error(format!("{}: the P band does not fit above the gate contact track", rules.path.display()));
        }

        // NWELL AND PSD EDGES: NW.d, pSD.i, pSD.j
        let nwell_edge = up(n_top + rules.nm("NW_d")?);
        let psd_edge = nwell_edge;
        if psd_edge - n_top < rules.nm("pSD_j")? || p_band.0 - psd_edge < rules.nm("pSD_i")? {
            return error(format!("{}: pSD.i and pSD.j do not both hold inside the N to P gap", rules.path.display()));
        }

        // SIDE MARGINS: Act.b, Gat.b, M1.b
        let active_side = up(half(active_space));
        let poly_side = up(half(poly_space));
        let metal1_side = up(half(metal1_space));

        // WELL OVERHANGS: NW.c, pSD.i, pSD.c
        // A lone cell, a top row or a row end has no neighbour to continue the wells.
        let nwell_top = up(rules.nm("NW_c")? - band_limit).max(0);
        let nwell_side = up(rules.nm("NW_c")? - active_side).max(0);
        let psd_top = up(rules.nm("pSD_i")? - band_limit).max(0);
        let psd_side = up(rules.nm("pSD_c")? - active_side).max(0);

        // DEVICE GEOMETRY: Cnt.a, Cnt.d, Gat.b, Cnt.c, Cnt.f, M1.c1
        let gate_pad = contact + 2 * contact_in_poly;
        let gate_pitch = gate_pad + poly_space;
        let contact_pitch = contact + contact_space;
        let end_diffusion = half(contact) + contact_in_active;
        let landing = contact + 2 * metal1_endcap;

        // PIN ACCESS: V1.a, V1.c, V1.c1
        let trunk_width = up(via1 + 2 * via1_enclosure);
        let pin_reach = up(half(via1) + via1_endcap);

        // METAL2 CROSSINGS: Mn.a, Mn.c, Mn.d, Mn.b, V1.b
        // A crossing is one Mn.a wide segment on a site centre. Two crossings of different nets on
        // one site keep Mn.b, which must keep their vias V1.b apart.
        if metal2_width < via1 + 2 * metal2_enclosure {
            return error(format!("{}: Mn.a does not enclose V1.a by Mn.c", rules.path.display()));
        }
        if metal2_space + 2 * metal2_enclosure < via1_space {
            return error(format!("{}: Mn.b and Mn.c do not keep Via1 on one site V1.b apart", rules.path.display()));
        }
        let metal2_length = up((metal2_area + metal2_width - 1) / metal2_width);
        let metal2_endcap = rules.deck_nm("M2.c1")?;

        // TAP TIES: Act.d, Cnt.a, Cnt.c
        let tie_width = contact + 2 * contact_in_active;
        let tie_length = up((rules.nm2("Act_d")? + tie_width - 1) / tie_width).max(tie_width);

        // N TIE: pSD.d1 to the pSD that neighbours carry past their sides, NW.e inside a lone NWell
        let ntie_side = up(psd_side + rules.nm("pSD_d1")?);
        let ntie_top = down((height + nwell_top - rules.nm("NW_e")?).min(height - psd_top - rules.nm("pSD_d1")?));

        // P TIE: pSD.b between the pSD of two abutted or mirrored taps, pSD.d to a neighbour's N active
        let tap_psd_inset = up(half(rules.nm("pSD_b")?).max(rules.nm("pSD_d")? - active_side));
        let ptie_side = tap_psd_inset + up(rules.nm("pSD_c1")?);
        let ptie_bottom = ptie_side;
        if ptie_bottom + tie_length + rules.nm("NW_f")? > nwell_edge {
            return error(format!("{}: NW.f leaves no room for the substrate tie", rules.path.display()));
        }

        // TAP DISTANCE: LU.a, LU.b
        let tap_width_needed = tie_width + 2 * ntie_side.max(ptie_side);
        let tap_sites = (tap_width_needed + SITE - 1) / SITE;
        let tap_distance = down(rules.nm("LU_a")?.min(rules.nm("LU_b")?) - half(tap_sites * SITE));

        Ok(Template {
            grid,
            site: SITE,
            pitch,
            height,
            gate_length,
            poly_space,
            poly_endcap,
            poly_to_active,
            active_space,
            active_extension,
            contact,
            contact_space,
            contact_in_active,
            contact_in_poly,
            poly_contact_to_active,
            contact_to_gate,
            metal1_width,
            metal1_space,
            metal1_endcap,
            metal1_area,
            metal1_wide_space,
            metal1_wide_width,
            metal1_wide_run,
            via1,
            via1_enclosure,
            via1_endcap,
            rail_width,
            band_limit,
            gate_track,
            gate_y,
            np_gap,
            n_band,
            p_band,
            nwell_edge,
            psd_edge,
            active_side,
            poly_side,
            metal1_side,
            nwell_top,
            nwell_side,
            psd_top,
            psd_side,
            gate_pad,
            gate_pitch,
            contact_pitch,
            end_diffusion,
            landing,
            trunk_width,
            pin_reach,
            via1_space,
            metal2_width,
            metal2_space,
            metal2_enclosure,
            metal2_area,
            metal2_length,
            metal2_endcap,
            tie_width,
            tie_length,
            ntie_side,
            ntie_top,
            tap_psd_inset,
            ptie_side,
            ptie_bottom,
            tap_sites,
            tap_distance,
        })
    }

    pub fn track_y(&self, track: i64) -> i64 {
        track * self.pitch
    }

    pub fn metal2_x(&self, column: i64) -> i64 {
        self.site / 2 + column * self.site
    }

    pub fn table(&self) -> String {
        let um = |value: i64| format!("{:.3}", value as f64 / 1000.0);
        let rows: Vec<(&str, &str, String)> = vec![
            ("Cell height", "8 Metal1 tracks", um(self.height)),
            ("Site width", "Metal2 pitch", um(self.site)),
            ("Rail width", "2 (pitch - V1.a/2 - V1.c - M1.b)", um(self.rail_width)),
            ("Device band limit", "Gat.c + Gat.b/2", um(self.band_limit)),
            ("Gate contact track", "lowest track leaving two contacts in the N band", self.gate_track.to_string()),
            ("N to P gap", "NW.d + NW.c", um(self.np_gap)),
            ("N band", "band limit to gate track - Cnt.a/2 - Cnt.e", format!("{} to {}", um(self.n_band.0), um(self.n_band.1))),
            ("P band", "N band top + gap to height - band limit", format!("{} to {}", um(self.p_band.0), um(self.p_band.1))),
            ("NWell edge", "N band top + NW.d", um(self.nwell_edge)),
            ("pSD edge", "NWell edge", um(self.psd_edge)),
            ("Active side margin", "Act.b/2", um(self.active_side)),
            ("Poly side margin", "Gat.b/2", um(self.poly_side)),
            ("Metal1 side margin", "M1.b/2", um(self.metal1_side)),
            ("NWell over the top", "NW.c - band limit", um(self.nwell_top)),
            ("NWell past the sides", "NW.c - Act.b/2", um(self.nwell_side)),
            ("pSD over the top", "pSD.i - band limit", um(self.psd_top)),
            ("pSD past the sides", "pSD.c - Act.b/2", um(self.psd_side)),
            ("Gate pad", "Cnt.a + 2 Cnt.d", um(self.gate_pad)),
            ("Gate contact pitch", "Cnt.a + 2 Cnt.d + Gat.b", um(self.gate_pitch)),
            ("Trunk width", "V1.a + 2 V1.c", um(self.trunk_width)),
            ("Pin reach past a crossing", "V1.a/2 + V1.c1", um(self.pin_reach)),
            ("Metal2 crossing width", "Mn.a", um(self.metal2_width)),
            ("Metal2 crossing length at least", "Mn.d / Mn.a", um(self.metal2_length)),
            ("Metal2 endcap over Via1", "M2.c1, from the full deck", um(self.metal2_endcap)),
            ("Tie active", "Cnt.a + 2 Cnt.c by Act.d over that", format!("{} by {}", um(self.tie_width), um(self.tie_length))),
            ("N tie from the tap sides", "pSD side overhang + pSD.d1", um(self.ntie_side)),
            ("N tie top", "NWell top - NW.e", um(self.ntie_top)),
            ("Tap pSD inset", "max(pSD.b/2, pSD.d - Act.b/2)", um(self.tap_psd_inset)),
            ("P tie from the tap sides and bottom", "tap pSD inset + pSD.c1", um(self.ptie_side)),
            ("Tap width", "sites for a tie and its side margins", um(self.tap_sites * self.site)),
            ("Tap distance", "min(LU.a, LU.b) - tap width/2", um(self.tap_distance)),
        ];
        let mut text = String::from("| Quantity | Rule | Value (um) |\n|---|---|---|\n");
        for (name, rule, value) in rows {
            let _ = writeln!(text, "| {name} | {rule} | {value} |");
        }
        text
    }

    pub fn site_lef(&self) -> String {
        let um = |value: i64| format!("{:.3}", value as f64 / 1000.0);
        format!(
            "# Generated by flatch template --lef\nVERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\nSITE {SITE_NAME}\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE {} BY {} ;\nEND {SITE_NAME}\n\nEND LIBRARY\n",
            um(self.site),
            um(self.height)
        )
    }

    pub fn tracks_tcl(&self) -> String {
        let um = |value: i64| format!("{:.3}", value as f64 / 1000.0);
        format!(
            "# Generated by flatch template --tcl\n\n# TRACKS\nmake_tracks Metal1 -x_offset {half_site} -x_pitch {site} -y_offset 0 -y_pitch {pitch}\nmake_tracks Metal2 -x_offset {half_site} -x_pitch {site} -y_offset 0 -y_pitch {pitch}\n\n# TAPS\nset flatch_tap_distance {distance}\nset flatch_tap_cell {TAP_CELL}\n",
            half_site = um(self.site / 2),
            site = um(self.site),
            pitch = um(self.pitch),
            distance = um(self.tap_distance)
        )
    }
}
