//! The whole amplifier: the second stage in a cell of its own, and the top
//! level that joins it with the pair, the mirror and the bias cell.

use crate::circuit::{Instance, Subckt};
use crate::design::Design;
use crate::error::{Error, Result};

/// The top cell's pins, in the order that the benches, the symbol and the LEF use.
pub const PORTS: [&str; 5] = ["inp", "inn", "out", "vdd", "vss"];

/// Ports of `opamp_output`
pub const OUTPUT_PORTS: [&str; 6] = ["x", "out", "bias_p", "rz_gate", "vdd", "vss"];

/// The nets that the top level's pins land on. A bench that wires the
/// top level flat names its own nets here.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Pins<'a> {
    pub inp: &'a str,
    pub inn: &'a str,
    pub out: &'a str,
    pub vdd: &'a str,
    pub vss: &'a str,
}

impl Default for Pins<'static> {
    fn default() -> Self {
        Pins { inp: "inp", inn: "inn", out: "out", vdd: "vdd", vss: "vss" }
    }
}

/// The second stage M6 and its source M7, and Cc with the Rz device M9
/// between X and the output. The node between M9 and Cc is `c`.
pub fn output_subckt(design: &Design) -> Subckt {
    let mut instances = Vec::new();
    instances.extend(design.m6.instances("M6", "out", "x", "vss", "vss"));
    instances.extend(design.m7.instances("M7", "out", "bias_p", "vdd", "vdd"));
    instances.extend(design.m9.instances("M9", "c", "rz_gate", "x", "vss"));

    // top plate on the Rz node, bottom plate on the output
    for plate in 1..=design.cc.count {
        instances.push(Instance {
            name: format!("XCC_{plate}"),
            nets: vec!["c".into(), "out".into()],
            model: design.cc.plate.kind.model(),
            params: vec![("W".into(), format!("{}", design.cc.w_um())), ("L".into(), format!("{}", design.cc.l_um()))],
        });
    }
    Subckt { name: "opamp_output".into(), ports: OUTPUT_PORTS.iter().map(|p| p.to_string()).collect(), instances }
}

/// The cells that the top level instances, in the order a netlist defines them.
pub fn cells(design: &Design) -> [Subckt; 4] {
    [design.bias.subckt(), design.pair.subckt(), design.mirror.subckt(), output_subckt(design)]
}

/// The top level's instances: the four cells and the tail source M5. The
/// inner nets are `tail`, `d1` (the mirror node), `x`, `bias_p` and `rz_gate`.
pub fn top_instances(design: &Design, pins: Pins) -> Result<Vec<Instance>> {
    let cell = |name: &str, nets: Vec<&str>, model: &str| Instance {
        name: name.into(),
        nets: nets.into_iter().map(String::from).collect(),
        model: model.into(),
        params: Vec::new(),
    };

    let [bias, pair, mirror, output] = cells(design);
    let pair_nets = pair
        .ports
        .iter()
        .map(|port| match port.as_str() {
            "d1" => Ok("d1"),
            "d2" => Ok("x"),
            "g1" => Ok(pins.inn),
            "g2" => Ok(pins.inp),
            "s" => Ok("tail"),
            "vdd" => Ok(pins.vdd),
            other => Err(Error::Geometry(format!("{} has a port {other} that the top level does not wire", pair.name))),
        })
        .collect::<Result<Vec<_>>>()?;
    let output_nets = vec!["x", pins.out, "bias_p", "rz_gate", pins.vdd, pins.vss];

    let mut instances = vec![
        cell("xbias", vec!["bias_p", "rz_gate", pins.vdd, pins.vss], &bias.name),
        cell("xpair", pair_nets, &pair.name),
        cell("xmirror", vec!["d1", "x", pins.vss], &mirror.name),
        cell("xoutput", output_nets, &output.name),
    ];
    instances.extend(design.m5.instances("M5", "tail", "bias_p", pins.vdd, pins.vdd));
    Ok(instances)
}

/// The top cell `opamp` with the pins of PORTS.
pub fn subckt(design: &Design) -> Result<Subckt> {
    Ok(Subckt {
        name: "opamp".into(),
        ports: PORTS.iter().map(|p| p.to_string()).collect(),
        instances: top_instances(design, Pins::default())?,
    })
}
