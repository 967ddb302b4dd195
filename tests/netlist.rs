mod common;

use common::design;
use wellmatch::cells::array::ArraySpec;
use wellmatch::layout::placement;
use wellmatch::netlist::array_spice;

#[test]
fn the_mirror_schematic_takes_its_dummies_from_the_placement() {
    let spec = ArraySpec::load(&design("lna_mirror.toml")).unwrap();
    let text = array_spice(&spec, &placement(&spec).unwrap(), "designs/lna_mirror.toml");

    // 78 pairs in 4 rows of 20 slots leave 2 spare slots, and every row has a dummy at each end.
    let lines: Vec<&str> = text.lines().collect();
    assert_eq!(lines[1], ".subckt lna_mirror in y c d3 vss");
    assert_eq!(
        lines[2],
        "XM1 y in vss vss sg13_lv_nmos w=120u l=0.13u ng=40"
    );
    assert_eq!(
        lines[3],
        "XM2 c in vss vss sg13_lv_nmos w=312u l=0.13u ng=104"
    );
    assert_eq!(
        lines[4],
        "XM3 d3 y vss vss sg13_lv_nmos w=36u l=0.13u ng=12"
    );
    assert_eq!(
        lines[5],
        "XDUMMY vss vss vss vss sg13_lv_nmos w=36u l=0.13u ng=12"
    );
    assert_eq!(lines[6], ".ends lna_mirror");
}
