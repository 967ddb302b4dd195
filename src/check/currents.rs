use std::collections::{BTreeMap, HashMap, HashSet, VecDeque};

use super::masks::{Grid, Masks};
use super::nets::{Nets, UnionFind, DIFFUSION, METAL1, METAL2, METAL3};
use super::rows::{Array, Rows};
use super::{centre, ArrayFile, Conductor, FoundFinger, Load, Miss};
use crate::error::{Error, Result};
use crate::geometry::{Label, Rect};
use crate::kit::{Kit, Layer, WireLimit};

const RULE: &str = "current density";

// ARRAY FILES AND DEVICES

/// The array file of every array, matched by the array's name.
pub(super) fn files_of<'a>(
    cell: &str,
    arrays: &[Array],
    files: &'a [ArrayFile],
) -> Result<Vec<&'a ArrayFile>> {
    for (i, file) in files.iter().enumerate() {
        let name = &file.spec.cell;
        if let Some(other) = files[..i].iter().find(|f| f.spec.cell == *name) {
            return Err(Error::new(format!(
                "the array files {} and {} both give array {name}",
                other.path.display(),
                file.path.display()
            )));
        }
        if !arrays.iter().any(|a| a.name == *name) {
            let found: Vec<&str> = arrays.iter().map(|a| a.name.as_str()).collect();
            return Err(Error::new(format!(
                "the array file {} gives array {name}, which cell {cell} does not hold (it holds {})",
                file.path.display(),
                found.join(", ")
            )));
        }
    }
    arrays
        .iter()
        .map(|array| {
            files
                .iter()
                .find(|f| f.spec.cell == array.name)
                .ok_or_else(|| {
                    Error::new(format!(
                        "array {} has no array file to give its currents; name one with --array",
                        array.name
                    ))
                })
        })
        .collect()
}

/// The current that a finger draws through one of its sides, in mA.
pub(super) struct Feed {
    array: usize,
    side: usize, // diffusion node of the nets
    current: f64,
    device: String,
    terminal: &'static str,
    at: (i64, i64),
}

/// Each finger's share of its device's drain current, into its drain side and out of its
/// source side. Every device found must be the one device of its file with that gate and drain,
/// at the file's finger count, and every device of the file must be found.
pub(super) fn feeds(arrays: &[Array], rows: &Rows, files: &[&ArrayFile]) -> Result<Vec<Feed>> {
    let mut feeds = Vec::new();
    for (index, (array, file)) in arrays.iter().zip(files).enumerate() {
        let spec = &file.spec;
        let origin = file.path.display();
        let mut found: Vec<(String, Vec<&FoundFinger>)> = Vec::new();
        for finger in array.rows.iter().flat_map(|r| &rows.list[*r].fingers) {
            if finger.is_dummy() {
                continue;
            }
            match found.iter_mut().find(|(d, _)| *d == finger.device()) {
                Some((_, own)) => own.push(finger),
                None => found.push((finger.device(), vec![finger])),
            }
        }

        let mut listed = vec![false; spec.devices.len()];
        for (name, own) in &found {
            let mut sides = own[0].side_nets.clone();
            sides.sort();
            let matches: Vec<usize> = (0..spec.devices.len())
                .filter(|i| {
                    let device = &spec.devices[*i];
                    let mut wanted = [device.drain.clone(), spec.source.clone()];
                    wanted.sort();
                    device.gate == own[0].gate_net && wanted == sides
                })
                .collect();
            let device = match matches.as_slice() {
                [one] => &spec.devices[*one],
                [] => {
                    return Err(Error::new(format!(
                        "array {}: the layout's device {name} ({} fingers) has no entry in {origin}",
                        array.name,
                        own.len()
                    )))
                }
                [first, second, ..] => {
                    return Err(Error::new(format!(
                        "array {}: {origin} gives devices {} and {} the gate and drain of the layout's device {name}",
                        array.name, spec.devices[*first].name, spec.devices[*second].name
                    )))
                }
            };
            listed[matches[0]] = true;
            if own.len() != device.fingers {
                return Err(Error::new(format!(
                    "array {}: device {} has {} fingers in {origin} and {} in the layout ({name})",
                    array.name,
                    device.name,
                    device.fingers,
                    own.len()
                )));
            }
            let current = device.drain_current_ma / own.len() as f64;
            for finger in own {
                let drain = usize::from(finger.side_nets[0] != device.drain);
                for (side, terminal) in [(drain, "drain"), (1 - drain, "source")] {
                    feeds.push(Feed {
                        array: index,
                        side: finger.sides[side],
                        current,
                        device: device.name.clone(),
                        terminal,
                        at: finger.centre(),
                    });
                }
            }
        }
        if let Some(i) = listed.iter().position(|l| !l) {
            let device = &spec.devices[i];
            return Err(Error::new(format!(
                "array {}: device {} of {origin} (gate {}, drain {}, source {}) is not in the layout",
                array.name, device.name, device.gate, device.drain, spec.source
            )));
        }
    }
    Ok(feeds)
}

// PIECES AND CUTS

#[derive(Clone, Copy)]
enum Kind {
    Wire { metal: usize },
    Side,
    Cuts { layer: usize, count: usize },
}

struct Node {
    kind: Kind,
    rect: Rect,
    cell: usize, // a grid cell of the node, or of the upper piece of cuts
}

/// The pieces of the nets (each drawn rectangle of Metal1 to Metal3, and each finger side under
/// a contact) and the arrays of cuts between them, with the distance of each from the nearest
/// pin of its net.
pub(super) struct Graph {
    nodes: Vec<Node>,
    edges: Vec<Vec<usize>>,
    sides: HashMap<usize, usize>, // diffusion node of the nets to node
    distance: Vec<usize>,
}

/// The nodes on each grid cell of one metal.
struct Cover {
    first: Vec<usize>,
    more: HashMap<usize, Vec<usize>>,
}

impl Cover {
    fn new(cells: usize) -> Cover {
        Cover {
            first: vec![usize::MAX; cells],
            more: HashMap::new(),
        }
    }

    fn add(&mut self, cell: usize, node: usize) {
        if self.first[cell] == usize::MAX {
            self.first[cell] = node;
        } else {
            self.more.entry(cell).or_default().push(node);
        }
    }

    fn at(&self, cell: usize) -> Vec<usize> {
        let mut list = Vec::new();
        if self.first[cell] != usize::MAX {
            list.push(self.first[cell]);
            list.extend(self.more.get(&cell).into_iter().flatten());
        }
        list
    }
}

const METALS: [usize; 3] = [METAL1, METAL2, METAL3];
const METAL_NAMES: [&str; 3] = ["Metal1", "Metal2", "Metal3"];
const CUT_NAMES: [&str; 3] = ["Cont", "Via1", "Via2"];

impl Graph {
    pub(super) fn new(
        kit: &Kit,
        masks: &Masks,
        nets: &Nets,
        shapes: &[(Layer, Rect)],
        labels: &[Label],
    ) -> Graph {
        let l = &kit.layers;
        let grid = &masks.grid;
        let rects = |layers: &[Layer]| -> Vec<Rect> {
            let mut list: Vec<Rect> = shapes
                .iter()
                .filter(|(s, _)| layers.contains(s))
                .map(|(_, r)| *r)
                .collect();
            list.sort();
            list.dedup();
            list
        };
        let mut nodes: Vec<Node> = Vec::new();
        let mut links: Vec<(usize, usize)> = Vec::new();

        // WIRES: each drawn rectangle, less the slits that cut it
        let metals = [
            (l.metal1, &masks.metal1),
            (l.metal2, &masks.metal2),
            (l.metal3, &masks.metal3),
        ];
        let mut covers: Vec<Cover> = Vec::new();
        for (metal, (layer, mask)) in metals.iter().enumerate() {
            let mut cover = Cover::new(grid.cells());
            for rect in rects(&[*layer, layer.filler()]) {
                for part in parts(grid, &rect, mask) {
                    let bounds = part
                        .iter()
                        .map(|c| grid.rect_of(*c))
                        .reduce(|a, b| a.union(&b))
                        .expect("a part has cells");
                    for cell in &part {
                        cover.add(*cell, nodes.len());
                    }
                    nodes.push(Node {
                        kind: Kind::Wire { metal },
                        rect: bounds,
                        cell: part[0],
                    });
                }
            }
            for cell in 0..grid.cells() {
                let here = cover.at(cell);
                if here.is_empty() {
                    continue;
                }
                for (i, a) in here.iter().enumerate() {
                    links.extend(here[i + 1..].iter().map(|b| (*a, *b)));
                }
                for next in grid.neighbours(cell).filter(|n| *n > cell) {
                    for b in cover.at(next) {
                        links.extend(here.iter().filter(|a| **a != b).map(|a| (*a, b)));
                    }
                }
            }
            covers.push(cover);
        }

        // CUTS: the cuts of a layer that join the same two pieces form one array
        let mut sides: HashMap<usize, usize> = HashMap::new();
        let mut groups: BTreeMap<(usize, usize, usize), Vec<Rect>> = BTreeMap::new();
        for (layer, cut) in [l.cont, l.via1, l.via2].iter().enumerate() {
            for rect in rects(&[*cut]) {
                let cells = grid.cells_in(&rect);
                let mut lower: Vec<usize> = Vec::new();
                let mut upper: Vec<usize> = Vec::new();
                for c in &cells {
                    if layer == 0 {
                        if let Some(side) = nets.node(DIFFUSION, *c) {
                            let node = *sides.entry(side).or_insert_with(|| {
                                nodes.push(Node {
                                    kind: Kind::Side,
                                    rect: grid.rect_of(*c),
                                    cell: *c,
                                });
                                nodes.len() - 1
                            });
                            lower.push(node);
                        }
                    } else {
                        lower.extend(covers[layer - 1].at(*c));
                    }
                    upper.extend(covers[layer].at(*c));
                }
                lower.sort_unstable();
                lower.dedup();
                upper.sort_unstable();
                upper.dedup();
                for a in &lower {
                    for b in &upper {
                        groups.entry((layer, *a, *b)).or_default().push(rect);
                    }
                }
            }
        }
        for ((layer, a, b), cuts) in groups {
            let bounds = cuts
                .iter()
                .copied()
                .reduce(|p, q| p.union(&q))
                .expect("a group has cuts");
            links.push((a, nodes.len()));
            links.push((nodes.len(), b));
            nodes.push(Node {
                kind: Kind::Cuts {
                    layer,
                    count: cuts.len(),
                },
                rect: bounds,
                cell: nodes[b].cell,
            });
        }
        let mut edges: Vec<Vec<usize>> = vec![Vec::new(); nodes.len()];
        for (a, b) in links {
            edges[a].push(b);
            edges[b].push(a);
        }
        for list in edges.iter_mut() {
            list.sort_unstable();
            list.dedup();
        }

        // DISTANCE FROM THE PINS
        let mut distance = vec![usize::MAX; nodes.len()];
        let mut queue = VecDeque::new();
        for label in labels {
            let metal = match label.layer {
                x if x == l.metal1_pin => 0,
                x if x == l.metal3_pin => 2,
                _ => continue,
            };
            // A label on the right or top edge of its metal still lies on it.
            let under = [(0, 0), (-1, 0), (0, -1), (-1, -1)]
                .iter()
                .filter_map(|(dx, dy)| grid.cell_at(label.x + dx, label.y + dy))
                .map(|c| covers[metal].at(c))
                .find(|list| !list.is_empty())
                .unwrap_or_default();
            for node in under {
                if distance[node] != 0 {
                    distance[node] = 0;
                    queue.push_back(node);
                }
            }
        }
        while let Some(node) = queue.pop_front() {
            for next in &edges[node] {
                if distance[*next] == usize::MAX {
                    distance[*next] = distance[node] + 1;
                    queue.push_back(*next);
                }
            }
        }
        Graph {
            nodes,
            edges,
            sides,
            distance,
        }
    }

    /// Each node's charge: the current fed into it or into any node reachable from it through
    /// nodes strictly farther from the pins. The sets are grown by distance, farthest first.
    fn charges(&self, fed: &[f64]) -> Vec<f64> {
        let count = self.nodes.len();
        let mut order: Vec<usize> = (0..count)
            .filter(|n| self.distance[*n] != usize::MAX)
            .collect();
        order.sort_by_key(|n| std::cmp::Reverse(self.distance[*n]));
        let mut sets = UnionFind::new(count);
        let mut total = vec![0.0; count];
        let mut added = vec![false; count];
        let mut charge = vec![0.0; count];
        for level in order.chunk_by(|a, b| self.distance[*a] == self.distance[*b]) {
            for node in level {
                let mut beyond: Vec<usize> = self.edges[*node]
                    .iter()
                    .filter(|n| added[**n])
                    .map(|n| sets.find(*n))
                    .collect();
                beyond.sort_unstable();
                beyond.dedup();
                charge[*node] = fed[*node] + beyond.iter().map(|r| total[*r]).sum::<f64>();
            }
            for node in level {
                added[*node] = true;
                total[*node] = fed[*node];
            }
            for node in level {
                for next in &self.edges[*node] {
                    let (a, b) = (sets.find(*node), sets.find(*next));
                    if added[*next] && a != b {
                        sets.join(a, b);
                        total[sets.find(a)] = total[a] + total[b];
                    }
                }
            }
        }
        charge
    }

    /// The load of every wire and cut array that carries current, and a miss for each over its
    /// limit and for each device side that reaches no pin.
    pub(super) fn loads(
        &self,
        kit: &Kit,
        cell: &str,
        nets: &Nets,
        arrays: &[Array],
        feeds: &[Feed],
    ) -> (Vec<Load>, Vec<Miss>) {
        let limits = kit.current_limits();
        let wires: [WireLimit; 3] = [limits.metal1, limits.metal2, limits.metal3];
        let cuts = [limits.cont, limits.via1, limits.via2];
        // A conductor belongs to the array around it, else to the one array that feeds its net.
        let mut feeding: HashMap<usize, Vec<usize>> = HashMap::new();
        for feed in feeds {
            let list = feeding.entry(nets.net(feed.side)).or_default();
            if !list.contains(&feed.array) {
                list.push(feed.array);
            }
        }
        let array_of = |(x, y): (i64, i64), net: usize| {
            let around = arrays
                .iter()
                .position(|a| a.area.x0 <= x && x <= a.area.x1 && a.area.y0 <= y && y <= a.area.y1);
            match (around, feeding.get(&net).map(Vec::as_slice)) {
                (Some(a), _) | (None, Some(&[a])) => arrays[a].name.clone(),
                _ => cell.to_string(),
            }
        };

        let mut misses = Vec::new();
        let mut fed = vec![0.0; self.nodes.len()];
        let mut unreached: Vec<&Feed> = Vec::new();
        for feed in feeds {
            match self.sides.get(&feed.side) {
                Some(node) if self.distance[*node] != usize::MAX => fed[*node] += feed.current,
                _ => unreached.push(feed),
            }
        }
        let mut named: HashSet<(usize, &str, &str)> = HashSet::new();
        for feed in unreached {
            if named.insert((feed.array, &feed.device, feed.terminal)) {
                misses.push(Miss {
                    array: arrays[feed.array].name.clone(),
                    rule: RULE,
                    detail: format!(
                        "the {} of a finger of {} reaches no pin of net {} through contacts, vias and Metal1 to Metal3",
                        feed.terminal,
                        feed.device,
                        nets.name(feed.side)
                    ),
                    x: feed.at.0,
                    y: feed.at.1,
                });
            }
        }

        let charge = self.charges(&fed);
        let mut loads = Vec::new();
        for (index, node) in self.nodes.iter().enumerate() {
            if charge[index] <= 0.0 {
                continue;
            }
            let (layer, conductor, limit, metal) = match node.kind {
                Kind::Side => continue,
                Kind::Wire { metal } => {
                    let width = node.rect.width().min(node.rect.height());
                    (
                        METAL_NAMES[metal],
                        Conductor::Wire { width },
                        wires[metal].at(width),
                        metal,
                    )
                }
                Kind::Cuts { layer, count } => (
                    CUT_NAMES[layer],
                    Conductor::Cuts { count },
                    count as f64 * cuts[layer].value,
                    layer,
                ),
            };
            let net = nets
                .node(METALS[metal], node.cell)
                .expect("a wire or the upper piece of cuts is metal");
            let load = Load {
                array: array_of(centre(&node.rect), nets.net(net)),
                net: nets.name(net),
                layer,
                conductor,
                rect: node.rect,
                charge: charge[index],
                limit,
            };
            if load.exceeds() {
                let (x, y) = centre(&load.rect);
                misses.push(Miss {
                    array: load.array.clone(),
                    rule: RULE,
                    detail: load.to_string(),
                    x,
                    y,
                });
            }
            loads.push(load);
        }
        (loads, misses)
    }
}

/// The connected parts of a rectangle's cells that lie in a mask.
fn parts(grid: &Grid, rect: &Rect, mask: &[bool]) -> Vec<Vec<usize>> {
    let inside: HashSet<usize> = grid
        .cells_in(rect)
        .into_iter()
        .filter(|c| mask[*c])
        .collect();
    let mut seen: HashSet<usize> = HashSet::new();
    let mut list = Vec::new();
    for start in grid.cells_in(rect) {
        if !inside.contains(&start) || !seen.insert(start) {
            continue;
        }
        let mut part = vec![start];
        let mut stack = vec![start];
        while let Some(c) = stack.pop() {
            for next in grid.neighbours(c) {
                if inside.contains(&next) && seen.insert(next) {
                    part.push(next);
                    stack.push(next);
                }
            }
        }
        list.push(part);
    }
    list
}
