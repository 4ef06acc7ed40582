"""Rectangles and polygons on an integer-nanometre grid."""

from dataclasses import dataclass, field

from .layers import LAYERS

GRID_NM = 5


class GeometryError(ValueError):
    pass


def nm(um: float) -> int:
    """Micrometres to whole nanometres; a value between nanometres is an error."""
    value = round(um * 1000)
    if abs(um * 1000 - value) > 1e-6:
        raise GeometryError(f"{um} um is not a whole number of nanometres")
    return value


def um(value: int) -> str:
    return f"{value / 1000:.3f}"


@dataclass(frozen=True)
class Transform:
    dx: int = 0
    dy: int = 0
    mirror_x: bool = False   # y -> -y, applied before the move
    mirror_y: bool = False   # x -> -x, applied before the move

    def point(self, x: int, y: int) -> tuple[int, int]:
        if self.mirror_x:
            y = -y
        if self.mirror_y:
            x = -x
        return x + self.dx, y + self.dy


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        for value in (self.x0, self.y0, self.x1, self.y1):
            if not isinstance(value, int):
                raise GeometryError(f"{self.layer} rectangle has a coordinate that is not whole nm: {value!r}")
        if self.x0 > self.x1:
            x0, x1 = self.x1, self.x0
            object.__setattr__(self, "x0", x0)
            object.__setattr__(self, "x1", x1)
        if self.y0 > self.y1:
            y0, y1 = self.y1, self.y0
            object.__setattr__(self, "y0", y0)
            object.__setattr__(self, "y1", y1)

    @property
    def width(self) -> int:
        return self.x1 - self.x0

    @property
    def height(self) -> int:
        return self.y1 - self.y0

    @property
    def centre(self) -> tuple[int, int]:
        return (self.x0 + self.x1) // 2, (self.y0 + self.y1) // 2

    def points(self) -> tuple[tuple[int, int], ...]:
        return ((self.x0, self.y0), (self.x1, self.y0), (self.x1, self.y1), (self.x0, self.y1))

    def coordinates(self) -> tuple[int, ...]:
        return (self.x0, self.y0, self.x1, self.y1)

    def moved(self, dx: int, dy: int) -> "Rect":
        return Rect(self.layer, self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def on(self, layer: str) -> "Rect":
        return Rect(layer, self.x0, self.y0, self.x1, self.y1)

    def grown(self, by: int) -> "Rect":
        return Rect(self.layer, self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)

    def transformed(self, transform: Transform) -> "Rect":
        x0, y0 = transform.point(self.x0, self.y0)
        x1, y1 = transform.point(self.x1, self.y1)
        return Rect(self.layer, x0, y0, x1, y1)

    def overlaps(self, other: "Rect") -> bool:
        return self.x0 < other.x1 and other.x0 < self.x1 and self.y0 < other.y1 and other.y0 < self.y1

    def contains(self, other: "Rect") -> bool:
        return self.x0 <= other.x0 and self.y0 <= other.y0 and other.x1 <= self.x1 and other.y1 <= self.y1

    def describe(self) -> str:
        return f"{self.layer} rectangle ({um(self.x0)}, {um(self.y0)}) to ({um(self.x1)}, {um(self.y1)}) um"


@dataclass(frozen=True)
class Polygon:
    layer: str
    points: tuple[tuple[int, int], ...]

    def __post_init__(self):
        if len(self.points) < 3:
            raise GeometryError(f"{self.layer} polygon has fewer than three points")
        for x, y in self.points:
            if not isinstance(x, int) or not isinstance(y, int):
                raise GeometryError(f"{self.layer} polygon has a coordinate that is not whole nm: {(x, y)!r}")

    def coordinates(self) -> tuple[int, ...]:
        return tuple(value for point in self.points for value in point)

    def transformed(self, transform: Transform) -> "Polygon":
        return Polygon(self.layer, tuple(transform.point(x, y) for x, y in self.points))

    def describe(self) -> str:
        text = ", ".join(f"({um(x)}, {um(y)})" for x, y in self.points[:4])
        return f"{self.layer} polygon {text}{' ...' if len(self.points) > 4 else ''} um"


@dataclass(frozen=True)
class Pin:
    name: str
    rect: Rect
    direction: str = "INPUT"     # INPUT, OUTPUT or INOUT
    use: str = "SIGNAL"          # SIGNAL, POWER or GROUND


@dataclass
class Cell:
    name: str
    shapes: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    terminals: dict = field(default_factory=dict)
    boundary: Rect | None = None

    def _check(self, shape) -> None:
        if shape.layer not in LAYERS:
            raise GeometryError(f"cell {self.name}: unknown layer {shape.layer!r} in {shape.describe()}")
        for value in shape.coordinates():
            if value % GRID_NM:
                raise GeometryError(
                    f"cell {self.name}: {shape.describe()} is off the {GRID_NM} nm grid at {um(value)} um"
                )

    def add(self, shape):
        self._check(shape)
        self.shapes.append(shape)
        return shape

    def rect(self, layer: str, x0: int, y0: int, x1: int, y1: int) -> Rect:
        try:
            rect = Rect(layer, x0, y0, x1, y1)
        except GeometryError as error:
            raise GeometryError(f"cell {self.name}: {error}") from None
        return self.add(rect)

    def pin(self, name: str, rect: Rect, direction: str = "INPUT", use: str = "SIGNAL") -> Pin:
        self._check(rect)
        pin = Pin(name, rect, direction, use)
        self.pins.append(pin)
        return pin

    def terminal(self, name: str, rect: Rect) -> None:
        self.terminals.setdefault(name, []).append(rect)

    def merge(self, other: "Cell", transform: Transform = Transform()) -> dict:
        """Copy another cell's shapes in; returns its terminals, moved."""
        for shape in other.shapes:
            self.add(shape.transformed(transform))
        return {name: [rect.transformed(transform) for rect in rects] for name, rects in other.terminals.items()}

    def by_layer(self) -> dict[str, list]:
        layers: dict[str, list] = {}
        for shape in self.shapes:
            layers.setdefault(shape.layer, []).append(shape)
        for pin in self.pins:
            if LAYERS[pin.rect.layer].routing:
                layers.setdefault(pin.rect.layer, []).append(pin.rect)
        return layers

    def bbox(self) -> Rect:
        xs, ys = [], []
        for shape in self.shapes:
            coordinates = shape.coordinates()
            xs += coordinates[0::2]
            ys += coordinates[1::2]
        if not xs:
            raise GeometryError(f"cell {self.name} is empty")
        return Rect("prBoundary", min(xs), min(ys), max(xs), max(ys))
