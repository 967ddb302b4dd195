use std::collections::HashMap;

use super::masks::Masks;
use crate::geometry::Label;
use crate::kit::Kit;

/// Conducting layers, in the order of their pieces in the net numbering.
pub(super) const DIFFUSION: usize = 0;
const TAP: usize = 1;
pub(super) const POLY: usize = 2;
pub(super) const METAL1: usize = 3;
pub(super) const METAL2: usize = 4;
pub(super) const METAL3: usize = 5;

/// The nets of a cell: a node per connected piece of each conducting layer, joined through
/// contacts and vias, with the names and kinds of the labels on them.
pub(super) struct Nets {
    pieces: Vec<Vec<usize>>,
    offsets: Vec<usize>,
    root: Vec<usize>,
    pub(super) names: HashMap<usize, String>,
    pub(super) kinds: HashMap<usize, (bool, bool)>, // pin label, text label
    pub(super) faults: Vec<(String, (i64, i64))>,
}

impl Nets {
    pub(super) fn new(kit: &Kit, masks: &Masks, labels: &[Label]) -> Nets {
        let layers = [
            &masks.diffusion,
            &masks.tap,
            &masks.poly,
            &masks.metal1,
            &masks.metal2,
            &masks.metal3,
        ];
        let mut pieces = Vec::new();
        let mut offsets = Vec::new();
        let mut total = 0;
        for mask in layers {
            let (piece, count) = masks.grid.pieces(mask);
            offsets.push(total);
            total += count;
            pieces.push(piece);
        }
        let mut nets = Nets {
            pieces,
            offsets,
            root: Vec::new(),
            names: HashMap::new(),
            kinds: HashMap::new(),
            faults: Vec::new(),
        };
        nets.join(masks, total);
        nets.read_labels(kit, masks, labels);
        nets
    }

    /// The node of the piece of a layer that holds a grid cell, if any.
    pub(super) fn node(&self, layer: usize, c: usize) -> Option<usize> {
        let p = self.pieces[layer][c];
        (p != usize::MAX).then(|| self.offsets[layer] + p)
    }

    pub(super) fn net(&self, node: usize) -> usize {
        self.root[node]
    }

    /// The label of a node's net, or a made-up name.
    pub(super) fn name(&self, node: usize) -> String {
        self.names
            .get(&self.root[node])
            .cloned()
            .unwrap_or_else(|| format!("net{}", self.root[node]))
    }

    fn join(&mut self, masks: &Masks, total: usize) {
        let mut nets = UnionFind::new(total);
        for c in 0..masks.grid.cells() {
            if masks.cont[c] {
                if let Some(m1) = self.node(METAL1, c) {
                    for lower in [DIFFUSION, TAP, POLY] {
                        if let Some(n) = self.node(lower, c) {
                            nets.join(m1, n);
                        }
                    }
                }
            }
            if masks.via1[c] {
                if let (Some(a), Some(b)) = (self.node(METAL1, c), self.node(METAL2, c)) {
                    nets.join(a, b);
                }
            }
            if masks.via2[c] {
                if let (Some(a), Some(b)) = (self.node(METAL2, c), self.node(METAL3, c)) {
                    nets.join(a, b);
                }
            }
        }
        self.root = (0..total).map(|n| nets.find(n)).collect();
    }

    fn read_labels(&mut self, kit: &Kit, masks: &Masks, labels: &[Label]) {
        let l = &kit.layers;
        let mut doubly_named: Vec<usize> = Vec::new();
        let mut labelled: HashMap<String, Vec<usize>> = HashMap::new();
        for label in labels {
            let (layer, pin) = match label.layer {
                x if x == l.metal1_pin => (METAL1, true),
                x if x == l.metal1_text => (METAL1, false),
                x if x == l.metal3_pin => (METAL3, true),
                x if x == l.metal3_text => (METAL3, false),
                _ => continue,
            };
            // A label on the right or top edge of its metal still lies on it.
            let found = [(0, 0), (-1, 0), (0, -1), (-1, -1)]
                .iter()
                .find_map(|(dx, dy)| {
                    masks
                        .grid
                        .cell_at(label.x + dx, label.y + dy)
                        .and_then(|c| self.node(layer, c))
                });
            let Some(n) = found else {
                let kind = if pin { "pin" } else { "text" };
                let drawn = if layer == METAL1 { l.metal1 } else { l.metal3 };
                self.faults.push((
                    format!(
                        "the {kind} label {} on {}/{} lies on no drawn metal of {}/{}",
                        label.text,
                        label.layer.number,
                        label.layer.datatype,
                        drawn.number,
                        drawn.datatype
                    ),
                    (label.x, label.y),
                ));
                continue;
            };
            let net = self.root[n];
            let nets_of_name = labelled.entry(label.text.clone()).or_default();
            if !nets_of_name.contains(&net) {
                nets_of_name.push(net);
                if nets_of_name.len() == 2 {
                    self.faults.push((
                        format!("the label {} names two separate nets", label.text),
                        (label.x, label.y),
                    ));
                }
            }
            let name = self.names.entry(net).or_insert_with(|| label.text.clone());
            if *name != label.text && !doubly_named.contains(&net) {
                doubly_named.push(net);
                self.faults.push((
                    format!("one net carries the labels {name} and {}", label.text),
                    (label.x, label.y),
                ));
            }
            let kind = self.kinds.entry(net).or_default();
            if pin {
                kind.0 = true;
            } else {
                kind.1 = true;
            }
        }
    }
}

pub(super) struct UnionFind {
    parent: Vec<usize>,
}

impl UnionFind {
    pub(super) fn new(size: usize) -> UnionFind {
        UnionFind {
            parent: (0..size).collect(),
        }
    }

    pub(super) fn find(&mut self, mut a: usize) -> usize {
        while self.parent[a] != a {
            self.parent[a] = self.parent[self.parent[a]];
            a = self.parent[a];
        }
        a
    }

    pub(super) fn join(&mut self, a: usize, b: usize) {
        let (ra, rb) = (self.find(a), self.find(b));
        if ra != rb {
            self.parent[ra.max(rb)] = ra.min(rb);
        }
    }
}
