import jinja2

from . import ROOT, RetabError, relative, sizing

TEMPLATES = ROOT / "templates"
VIEWS = ROOT / "views"
BUILT = ROOT / "build" / "views"
CELLS = ("retab_presyn", "retab_buffer")
# cells whose template reads one block of the sizes, not the whole
BLOCKS = {"retab_buffer": "buffer"}


def um(value):
    """A length in um as ngspice reads it, with no float noise."""
    return f"{value:.4f}".rstrip("0").rstrip(".") + "u"


def render(cell, sizes, sizing_path=sizing.SIZING):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    template = f"{cell}.sp.j2"
    try:
        text = environment.get_template(template).render(s=sizes[BLOCKS[cell]] if cell in BLOCKS else sizes, um=um,
                                                         template=f"templates/{template}",
                                                         sizing=relative(sizing_path))
    except jinja2.TemplateNotFound:
        raise RetabError(f"{TEMPLATES / template}: no such template") from None
    except jinja2.UndefinedError as error:
        raise RetabError(f"templates/{template}: {error.message}") from None
    return "\n".join(line.rstrip() for line in text.split("\n") if line.strip()) + "\n"


def build(out=BUILT, sizing_path=sizing.SIZING):
    sizes = sizing.load(sizing_path)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in CELLS:
        path = out / f"{cell}.spice"
        path.write_text(render(cell, sizes, sizing_path))
        written.append(path)
    return written
