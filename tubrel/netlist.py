"""Renders the cell templates with a sizes file into one SPICE netlist."""

import errno
import os
import signal
import tempfile
import traceback
from pathlib import Path

import jinja2

from . import sizes as sizes_module

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "templates" / "cells"


class TemplateLoader(jinja2.FileSystemLoader):
    def get_source(self, environment, template):
        try:
            return super().get_source(environment, template)
        except UnicodeDecodeError as error:
            pieces = jinja2.loaders.split_template_path(template)
            paths = [Path(folder, *pieces) for folder in self.searchpath]
            path = next((path for path in paths if path.is_file()), template)
            raise sizes_module.SizesError(sizes_module.undecodable(path, error)) from error


def template_line(error, templates, fallback):
    # Jinja rewrites the traceback so that each template frame carries the template's file and line.
    frames = [frame for frame in traceback.extract_tb(error.__traceback__)
              if Path(frame.filename).is_relative_to(templates)]
    if not frames:
        return fallback
    return f"{frames[-1].filename}:{frames[-1].lineno}"


def render(sizes, sizes_path="design/vga.sizes.yaml", templates=TEMPLATES):
    cell = sizes["cell"]
    top = f"{cell}.spice.j2"
    environment = jinja2.Environment(
        loader=TemplateLoader(str(templates)),
        undefined=jinja2.StrictUndefined,
        trim_blocks=True,
        lstrip_blocks=True,
        keep_trailing_newline=True,
    )
    try:
        text = environment.get_template(top).render(s=sizes, sizes_path=sizes_path)
    except jinja2.TemplateNotFound as error:
        if error.name == top:
            raise sizes_module.SizesError(f"{sizes_path}: cell '{cell}': template {top} not found in {templates}") from error
        raise sizes_module.SizesError(f"template {error.name} not found in {templates}") from error
    except jinja2.TemplateSyntaxError as error:
        raise sizes_module.SizesError(f"{error.filename}:{error.lineno}: {error.message}") from error
    except jinja2.UndefinedError as error:
        raise sizes_module.SizesError(f"{template_line(error, templates, top)}: {error.message}") from error

    if not any(line.split()[:2] == [".subckt", cell] for line in text.splitlines()):
        raise sizes_module.SizesError(f"{Path(templates, top)}: no .subckt {cell}, which {sizes_path} names as its cell")
    return text


def repository_path(path):
    # Every spelling of a sizes file in the repository must give the same header, so spell it from the root.
    absolute = Path(os.path.abspath(path))
    if absolute.is_relative_to(ROOT):
        return absolute.relative_to(ROOT).as_posix()
    return absolute.as_posix()


def check_output(path):
    """Refuses an output that is not a regular file or cannot be made, before any work is done."""
    path = Path(path)
    if path.is_dir():
        raise IsADirectoryError(errno.EISDIR, os.strerror(errno.EISDIR), str(path))
    if path.exists() and not path.is_file():
        raise sizes_module.SizesError(f"{path}: exists and is not a regular file")
    for folder in path.parents:
        if folder.exists():
            if not folder.is_dir():
                raise NotADirectoryError(errno.ENOTDIR, os.strerror(errno.ENOTDIR), str(folder))
            break

    # Root passes every permission test, so the folder is probed with a real file.
    try:
        handle, probe = tempfile.mkstemp(dir=folder, prefix=f".{path.name}.", suffix=".probe")
    except OSError as error:
        raise OSError(error.errno, error.strerror, str(path)) from error
    os.close(handle)
    os.unlink(probe)


def write_all(outputs):
    """Writes (path, text or bytes) pairs beside their outputs, then renames them all, or writes none."""
    for path, _ in outputs:
        check_output(path)
    partials = []
    try:
        for path, text in outputs:
            path = Path(path)
            path.parent.mkdir(parents=True, exist_ok=True)
            partial = path.with_name(path.name + ".partial")
            partials.append(partial)
            try:
                if isinstance(text, bytes):
                    partial.write_bytes(text)
                else:
                    partial.write_text(text)
            except OSError as error:
                raise OSError(error.errno, error.strerror, str(path)) from error

        # An interrupt between the renames would leave one output new and one old.
        blocked = signal.pthread_sigmask(signal.SIG_BLOCK, {signal.SIGINT, signal.SIGTERM})
        try:
            for partial, (path, _) in zip(partials, outputs):
                try:
                    partial.replace(path)
                except OSError as error:
                    raise OSError(error.errno, error.strerror, str(path)) from error
            partials = []
        finally:
            signal.pthread_sigmask(signal.SIG_SETMASK, blocked)
    finally:
        for partial in partials:
            partial.unlink(missing_ok=True)


def write(path, text):
    write_all([(path, text)])


def build(sizes_path, output):
    sizes = sizes_module.load(sizes_path)
    text = render(sizes, repository_path(sizes_path))
    write(output, text)
    return text
