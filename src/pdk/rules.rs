use super::Nm;

/// Where a rule value is stated under $PDK_ROOT/sky130A/libs.tech.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Deck {
    /// A labelled rule of Magic's DRC section (magic/sky130A.tech).
    Magic,
    /// A `grow` of Magic's GDS output rules for the named layer.
    MagicGrow(&'static str),
    /// An `output` line of KLayout's deck (klayout/drc/sky130A_mr.drc).
    Klayout,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct RuleEntry {
    pub name: &'static str,
    pub value: Nm,
    pub deck: Deck,
}

/// Rule values in nm (areas in nm2).
#[derive(Clone, Copy, Debug)]
pub struct Rules {
    pub diff_width: Nm,
    pub diff_spacing: Nm,
    pub nwell_enclosure_diff: Nm,
    pub nwell_enclosure_tap: Nm,
    pub ndiff_to_nwell: Nm,
    pub ptap_to_nwell: Nm,
    pub nwell_width: Nm,
    pub nwell_spacing: Nm,
    pub implant_enclosure: Nm,
    pub implant_width: Nm,
    pub implant_spacing: Nm,
    pub lvtn_enclosure: Nm,
    pub lvtn_width: Nm,
    pub poly_width: Nm,
    pub poly_spacing: Nm,
    pub poly_to_diff: Nm,
    pub poly_to_tap: Nm,
    pub diff_extension: Nm,
    pub poly_extension: Nm,
    pub licon_size: Nm,
    pub licon_spacing: Nm,
    pub licon_diff_enclosure: Nm,
    pub licon_diff_enclosure_one: Nm,
    pub licon_tap_enclosure_one: Nm,
    pub licon_poly_enclosure: Nm,
    pub licon_poly_enclosure_one: Nm,
    pub licon_to_gate: Nm,
    pub poly_licon_to_diff: Nm,
    pub npc_enclosure: Nm,
    pub npc_width: Nm,
    pub npc_to_diff_licon: Nm,
    pub li_width: Nm,
    pub li_spacing: Nm,
    pub li_enclosure_one: Nm,
    pub li_min_area: Nm,
    pub mcon_size: Nm,
    pub mcon_spacing: Nm,
    pub m1_enclosure_mcon: Nm,
    pub m1_enclosure_mcon_one: Nm,
    pub m1_width: Nm,
    pub m1_spacing: Nm,
    pub m1_min_area: Nm,
    pub via_size: Nm,
    pub via_spacing: Nm,
    pub m1_enclosure_via: Nm,
    pub m1_enclosure_via_one: Nm,
    pub m2_enclosure_via: Nm,
    pub m2_enclosure_via_one: Nm,
    pub m2_width: Nm,
    pub m2_spacing: Nm,
    pub m2_min_area: Nm,
}

pub static SKY130_RULES: Rules = Rules {
    diff_width: 150,
    diff_spacing: 270,
    nwell_enclosure_diff: 180,
    nwell_enclosure_tap: 180,
    ndiff_to_nwell: 340,
    ptap_to_nwell: 130,
    nwell_width: 840,
    nwell_spacing: 1270,
    implant_enclosure: 125,
    implant_width: 380,
    implant_spacing: 380,
    lvtn_enclosure: 180,
    lvtn_width: 380,
    poly_width: 150,
    poly_spacing: 210,
    poly_to_diff: 75,
    poly_to_tap: 55,
    diff_extension: 250,
    poly_extension: 130,
    licon_size: 170,
    licon_spacing: 170,
    licon_diff_enclosure: 40,
    licon_diff_enclosure_one: 60,
    licon_tap_enclosure_one: 120,
    licon_poly_enclosure: 50,
    licon_poly_enclosure_one: 80,
    licon_to_gate: 55,
    poly_licon_to_diff: 190,
    npc_enclosure: 100,
    npc_width: 270,
    npc_to_diff_licon: 90,
    li_width: 170,
    li_spacing: 170,
    li_enclosure_one: 80,
    li_min_area: 56_100,
    mcon_size: 170,
    mcon_spacing: 190,
    m1_enclosure_mcon: 30,
    m1_enclosure_mcon_one: 60,
    m1_width: 140,
    m1_spacing: 140,
    m1_min_area: 83_000,
    via_size: 150,
    via_spacing: 170,
    m1_enclosure_via: 55,
    m1_enclosure_via_one: 85,
    m2_enclosure_via: 55,
    m2_enclosure_via_one: 85,
    m2_width: 140,
    m2_spacing: 140,
    m2_min_area: 67_600,
};

impl Rules {
    /// Each value with the rule that states it, for the provenance test.
    pub fn entries(&self) -> Vec<RuleEntry> {
        use Deck::*;
        let entry = |name, value, deck| RuleEntry { name, value, deck };
        vec![
            entry("diff/tap.1", self.diff_width, Magic),
            entry("diff/tap.3", self.diff_spacing, Magic),
            entry("diff/tap.8", self.nwell_enclosure_diff, Magic),
            entry("diff/tap.10", self.nwell_enclosure_tap, Magic),
            entry("diff/tap.9", self.ndiff_to_nwell, Magic),
            entry("diff/tap.11", self.ptap_to_nwell, Magic),
            entry("nwell.1", self.nwell_width, Magic),
            entry("nwell.2a", self.nwell_spacing, Magic),
            entry("nsd.5a", self.implant_enclosure, Magic),
            entry("psd.5a", self.implant_enclosure, Magic),
            entry("nsdm.2", self.implant_width, Klayout),
            entry("psdm.2", self.implant_width, Klayout),
            entry("nsdm.1", self.implant_spacing, Klayout),
            entry("psdm.1", self.implant_spacing, Klayout),
            entry("LVTN", self.lvtn_enclosure, MagicGrow("LVTN")),
            entry("lvtn.1a", self.lvtn_width, Klayout),
            entry("poly.1a", self.poly_width, Magic),
            entry("poly.2", self.poly_spacing, Magic),
            entry("poly.4", self.poly_to_diff, Magic),
            entry("poly.5", self.poly_to_tap, Magic),
            entry("poly.7", self.diff_extension, Magic),
            entry("poly.8", self.poly_extension, Magic),
            entry("licon.1", self.licon_size, Magic),
            entry("licon.2", self.licon_spacing, Magic),
            entry("licon.5a", self.licon_diff_enclosure, Magic),
            entry("licon.5c", self.licon_diff_enclosure_one, Magic),
            entry("licon.7", self.licon_tap_enclosure_one, Magic),
            entry("licon.8", self.licon_poly_enclosure, Magic),
            entry("licon.8a", self.licon_poly_enclosure_one, Magic),
            entry("licon.11", self.licon_to_gate, Magic),
            entry("licon.14", self.poly_licon_to_diff, Magic),
            entry("NPC", self.npc_enclosure, MagicGrow("NPC")),
            entry("npc.1", self.npc_width, Klayout),
            entry("licon.4", self.npc_to_diff_licon, Klayout),
            entry("li.1", self.li_width, Magic),
            entry("li.3", self.li_spacing, Magic),
            entry("li.5", self.li_enclosure_one, Magic),
            entry("li.6", self.li_min_area, Magic),
            entry("ct.1_a", self.mcon_size, Klayout),
            entry("ct.2", self.mcon_spacing, Klayout),
            entry("791_m1.4", self.m1_enclosure_mcon, Klayout),
            entry("m1.5", self.m1_enclosure_mcon_one, Klayout),
            entry("m1.1", self.m1_width, Klayout),
            entry("m1.2", self.m1_spacing, Klayout),
            entry("m1.6", self.m1_min_area, Klayout),
            entry("via.1a_a", self.via_size, Klayout),
            entry("via.2", self.via_spacing, Klayout),
            entry("via.4a", self.m1_enclosure_via, Klayout),
            entry("via.5a", self.m1_enclosure_via_one, Klayout),
            entry("m2.4", self.m2_enclosure_via, Klayout),
            entry("m2.5", self.m2_enclosure_via_one, Klayout),
            entry("m2.1", self.m2_width, Klayout),
            entry("m2.2", self.m2_spacing, Klayout),
            entry("m2.6", self.m2_min_area, Klayout),
        ]
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn pdk_file(relative: &str) -> String {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must be set for this test");
        let path = format!("{root}/sky130A/libs.tech/{relative}");
        std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{path}: {e}"))
    }

    /// Magic's statements with their continuation lines joined.
    fn magic_statements(text: &str) -> Vec<String> {
        let mut statements = Vec::new();
        let mut current = String::new();
        for line in text.lines() {
            let trimmed = line.trim_end();
            if let Some(head) = trimmed.strip_suffix('\\') {
                current.push_str(head);
                current.push(' ');
            } else {
                current.push_str(trimmed);
                statements.push(std::mem::take(&mut current));
            }
        }
        statements
    }

    /// KLayout states areas in um2 and lengths in um.
    fn klayout_value(entry: &RuleEntry) -> String {
        let um = entry.value as f64 / if entry.name.ends_with(".6") { 1e6 } else { 1e3 };
        format!("{um}")
    }

    fn stated(entry: &RuleEntry, magic: &[String], klayout: &str) -> bool {
        match entry.deck {
            Deck::Magic => {
                let label = format!("({})", entry.name);
                let area_um2 = format!("{}", entry.value as f64 / 1e6);
                magic.iter().filter(|s| s.contains(&label)).any(|s| {
                    s.split_whitespace().any(|word| word == entry.value.to_string())
                        || (entry.name == "li.6" && s.contains(&area_um2))
                })
            }
            Deck::MagicGrow(layer) => {
                let head = format!("layer {layer} ");
                let lines: Vec<&str> = magic.iter().map(|s| s.trim()).collect();
                lines.iter().enumerate().any(|(i, line)| {
                    line.starts_with(&head)
                        && lines[i + 1..].iter().take(3).any(|next| {
                            next.split_whitespace().collect::<Vec<_>>() == ["grow", &entry.value.to_string()]
                        })
                })
            }
            Deck::Klayout => {
                let labels = [format!("\"{} :", entry.name), format!("\"{}:", entry.name)];
                let value = format!(": {}um", klayout_value(entry));
                klayout.lines().any(|l| labels.iter().any(|label| l.contains(label)) && l.contains(&value))
            }
        }
    }

    #[test]
    fn every_rule_value_is_stated_in_the_kit_decks() {
        let magic = magic_statements(&pdk_file("magic/sky130A.tech"));
        let klayout = pdk_file("klayout/drc/sky130A_mr.drc");
        let missing: Vec<String> = SKY130_RULES
            .entries()
            .iter()
            .filter(|e| !stated(e, &magic, &klayout))
            .map(|e| format!("{} = {}", e.name, e.value))
            .collect();
        assert!(missing.is_empty(), "not found in the kit's decks: {missing:?}");
    }

    #[test]
    fn a_wrong_value_is_not_found() {
        let magic = magic_statements(&pdk_file("magic/sky130A.tech"));
        let klayout = pdk_file("klayout/drc/sky130A_mr.drc");
        for entry in [
            RuleEntry { name: "poly.7", value: 255, deck: Deck::Magic },
            RuleEntry { name: "m1.2", value: 145, deck: Deck::Klayout },
            RuleEntry { name: "LVTN", value: 185 + 5, deck: Deck::MagicGrow("LVTN") },
        ] {
            assert!(!stated(&entry, &magic, &klayout), "{entry:?}");
        }
    }
}
