"""Renders the cell templates with a sizes file into one SPICE netlist."""

from pathlib import Path

import jinja2

from . import sizes as sizes_module

TEMPLATES = Path(__file__).resolve().parent.parent / "templates" / "cells"


def render(sizes, sizes_path="design/vga.sizes.yaml", templates=TEMPLATES, top="vga.spice.j2"):
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(templates)),
        undefined=jinja2.StrictUndefined,
        trim_blocks=True,
        lstrip_blocks=True,
        keep_trailing_newline=True,
    )
    try:
        text = environment.get_template(top).render(s=sizes, sizes_path=sizes_path)
    except jinja2.TemplateNotFound as error:
        raise sizes_module.SizesError(f"template {error.name} not found in {templates}") from error
    except jinja2.TemplateSyntaxError as error:
        raise sizes_module.SizesError(f"{error.filename}:{error.lineno}: {error.message}") from error
    except jinja2.UndefinedError as error:
        raise sizes_module.SizesError(f"{top}: {error.message}") from error
    return text


def build(sizes_path, output):
    sizes = sizes_module.load(sizes_path)
    text = render(sizes, str(sizes_path))
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(text)
    return text
