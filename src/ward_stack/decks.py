"""SPICE deck templates."""

import re
from dataclasses import dataclass, field
from pathlib import Path

from .errors import WardError

DECKS = Path(__file__).resolve().parents[2] / "decks"
PLACEHOLDER = re.compile(r"@([A-Z0-9_]+)@")


def template(name: str) -> str:
    path = DECKS / name
    if not path.is_file():
        raise WardError(f"deck template {path} is missing")
    return path.read_text()


def fill(text: str, values: dict, where: str) -> str:
    def one(match):
        key = match.group(1)
        if key not in values:
            raise WardError(f"{where}: the template's placeholder @{key}@ has no value")
        return str(values[key])
    return PLACEHOLDER.sub(one, text)


def render(name: str, values: dict, points: list[dict]) -> str:
    """The template with its @NAME@ placeholders filled, and the lines between `*@begin point` and
    `*@end point` written once for each point."""
    text = template(name)
    match = re.search(r"^\*@begin point\n(.*?)^\*@end point\n", text, re.S | re.M)
    if not match:
        raise WardError(f"deck template {name} has no *@begin point ... *@end point block")
    block = "".join(fill(match.group(1), values | point, f"{name} point {point.get('P')}") for point in points)
    return fill(text[:match.start()], values, name) + block + fill(text[match.end():], values, name)


def number(value: float) -> str:
    return f"{value:.6e}"


@dataclass
class Deck:
    """One ngspice session, with the measurements it must print, its planned time steps (sum of stop/step) and what
    each of its points stands for."""
    name: str
    text: str
    expected: list = field(default_factory=list)
    steps: int = 0
    part: str = ""
    points: list = field(default_factory=list)
    optional: str = ""          # pattern of further printed names that are kept when present

    def point(self, index: int) -> str:
        return f"point {index}" + (f" ({self.points[index]})" if index < len(self.points) else "")
