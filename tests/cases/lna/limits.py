import tomllib


class LimitError(Exception):
    pass


class Row:
    def __init__(self, name, figure, minimum=None, maximum=None):
        if (minimum is None) == (maximum is None):
            raise LimitError(f"row {name}: needs exactly one of min and max")
        self.name = name
        self.figure = figure
        self.minimum = minimum
        self.maximum = maximum

    def met(self, value):
        if self.maximum is not None:
            return value <= self.maximum
        return value >= self.minimum


class Limits:
    def __init__(self, path):
        try:
            with open(path, "rb") as handle:
                data = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise LimitError(f"{path}: {error}") from None
        self.path = path
        self.corners = data.get("corner", [])
        self.rows = {}
        for spec in data.get("spec", []):
            if spec.get("samples") or spec.get("stretch"):
                continue
            self.rows[spec["figure"]] = Row(
                spec["name"], spec["figure"], spec.get("min"), spec.get("max")
            )
        self.grid = {}
        for spec in data.get("spec", []):
            if spec.get("figure") == "noise.nf_db" and "at" in spec:
                self.grid = spec["at"]
        if not self.corners or not self.grid:
            raise LimitError(f"{path}: no corners, or no at grid on the noise row")

    def row(self, figure):
        if figure not in self.rows:
            raise LimitError(f"{self.path}: no binding row for {figure}")
        return self.rows[figure]
