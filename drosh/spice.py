# ------------------------------------------------------------------------------
# drosh/spice.py      SPICE text from the jinja2 templates
# ------------------------------------------------------------------------------

from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).parent / "templates"

_environment = jinja2.Environment(
    loader=jinja2.FileSystemLoader(str(TEMPLATES)),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
    trim_blocks=True,
    lstrip_blocks=True,
)


def number(value):
    return f"{value:.6g}"


def junction(finger):
    """Drain and source area and perimeter, as ad, as, pd and ps."""
    return " ".join(f"{key}={number(finger[key])}" for key in ("ad", "as", "pd", "ps"))


_environment.filters["number"] = number
_environment.filters["junction"] = junction


def render(template, **values):
    return _environment.get_template(template).render(**values)
