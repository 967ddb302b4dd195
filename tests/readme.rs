use std::path::PathBuf;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn table_row<'a>(readme: &'a str, first: &str) -> Option<Vec<&'a str>> {
    readme.lines().find_map(|line| {
        let cells: Vec<&str> = line
            .trim()
            .trim_matches('|')
            .split('|')
            .map(str::trim)
            .collect();
        (cells.first() == Some(&first)).then_some(cells)
    })
}

#[test]
fn the_readme_specification_table_is_the_locked_limits() {
    let readme = std::fs::read_to_string(root().join("README.md")).unwrap();
    let limits: toml::Table = std::fs::read_to_string(root().join("signoff/lna.limits.toml"))
        .unwrap()
        .parse()
        .unwrap();

    let specs = limits["spec"].as_array().unwrap();
    assert_eq!(specs.len(), 10);
    for spec in specs {
        let name = spec["name"].as_str().unwrap();
        let stretch = spec.get("stretch").and_then(|s| s.as_bool()) == Some(true);
        let first = if stretch {
            format!("{name} (stretch)")
        } else {
            name.to_string()
        };
        let cells = table_row(&readme, &first).unwrap_or_else(|| panic!("no README row {first}"));
        assert_eq!(
            cells[1],
            format!("`{}`", spec["figure"].as_str().unwrap()),
            "{name}"
        );

        let unit = spec["unit"].as_str().unwrap();
        let (word, value) = match (spec.get("max"), spec.get("min")) {
            (Some(max), None) => ("at most", max),
            (None, Some(min)) => ("at least", min),
            _ => panic!("{name} has neither one max nor one min"),
        };
        let value = value
            .as_float()
            .or(value.as_integer().map(|v| v as f64))
            .unwrap();
        assert_eq!(cells[2], format!("{word} {value} {unit}"), "{name}");
    }

    let corners = limits["corner"].as_array().unwrap();
    assert_eq!(corners.len(), 5);
    for corner in corners {
        let name = corner["name"].as_str().unwrap();
        let cells = table_row(&readme, name).unwrap_or_else(|| panic!("no README row {name}"));
        assert_eq!(cells[1], corner["process"].as_str().unwrap(), "{name}");
        let passives = corner.get("res").map_or("typical", |r| r.as_str().unwrap());
        assert_eq!(cells[2], passives, "{name}");
    }
}
