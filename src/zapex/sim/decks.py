"""Render SPICE deck templates from `decks/`.

Templates use `{{name}}` placeholders (braces are kept free for ngspice expressions).
A placeholder left unfilled or a value nobody asked for is an error, never a silent blank.
"""
from __future__ import annotations

import re
from pathlib import Path

from .. import DECKS_DIR

_PH = re.compile(r"\{\{\s*([a-zA-Z_][a-zA-Z0-9_]*)\s*\}\}")


class DeckError(ValueError):
    """A deck template is missing or its placeholders do not match the values given."""


def template_path(name: str) -> Path:
    p = DECKS_DIR / name
    if not p.is_file():
        raise DeckError(f"deck template {p} not found")
    return p


def render_deck(template: str, **values: object) -> str:
    """Fill template file `decks/<template>` with `values`."""
    text = template_path(template).read_text()
    wanted = set(_PH.findall(text))
    missing = wanted - values.keys()
    extra = values.keys() - wanted
    if missing:
        raise DeckError(f"deck {template}: no value for {', '.join(sorted(missing))}")
    if extra:
        raise DeckError(f"deck {template}: unexpected value(s) {', '.join(sorted(extra))}")
    return _PH.sub(lambda m: str(values[m.group(1)]), text)
