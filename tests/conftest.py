import io
from pathlib import Path

import pytest

from retab import ROOT, RetabError, spec, tables

# CI runs each model's tests at the corners that its checks need, and `make estimate` runs all nine. The noise
# agreement of the buffer is held at tt_27 and tt_85, the corners that the specification names for it, and the charge
# model's largest and smallest corners are ss_85 and ff_m40.
MODEL_CORNERS = {"presyn": ("tt_27", "ss_85", "ff_m40"), "buffer": ("tt_27", "tt_85", "ss_85", "ff_m40")}
MODEL_TABLES = ROOT / "build" / "model_tables"


def pytest_addoption(parser):
    parser.addoption("--tables", default=None,
                     help="a folder of full tables built by `retab tables`; the table tests sweep the short grid when it is not given")
    parser.addoption("--all-corners", action="store_true",
                     help="run the model tests at the nine corners of the specification, as `make estimate` does")


def pytest_configure(config):
    config.addinivalue_line("markers", "corners(keys=None, together=False, only=None): run the test at the model corners "
                                       "of its module, or at those of them that only names, for each key when keys are "
                                       "given, or once with every corner")


def model_corners(config, model):
    if config.getoption("--all-corners"):
        return [corner["name"] for corner in spec.corners()]
    return list(MODEL_CORNERS[model])


def run_model(model, request, model_tables, tmp_path_factory, **options):
    """The estimate of a model module at the model corners of the calling test module, into a fresh folder, with the
    options of its run() that are given."""
    folder = tmp_path_factory.mktemp(f"estimate_{request.module.MODEL}")
    return model.run(table_folder=model_tables, out=folder / "runs", record=folder / "records.jsonl",
                     stream=io.StringIO(), corners=model_corners(request.config, request.module.MODEL), **options)


def pytest_generate_tests(metafunc):
    marker = metafunc.definition.get_closest_marker("corners")
    if marker is None:
        return
    names = model_corners(metafunc.config, metafunc.module.MODEL)
    if marker.kwargs.get("only") is not None:
        names = [name for name in names if name in marker.kwargs["only"]]
    keys = marker.kwargs.get("keys")
    if keys is not None:
        metafunc.parametrize("key, name", listed_points(keys, names, metafunc.module.LISTED_MISSES))
    elif marker.kwargs.get("together"):
        metafunc.parametrize("names", [pytest.param(names, id="-".join(names))])
    else:
        metafunc.parametrize("name", names)


def _covers(folder, names):
    """Whether a folder holds readable tables at the named corners. Tables of an earlier format are swept again."""
    try:
        return (folder / "index.json").is_file() and set(names) <= set(tables.TableSet(folder).points)
    except RetabError:
        return False


@pytest.fixture(scope="session")
def model_tables(request):
    """Tables at the corners of the model tests: the folder given by --tables, or else build/tables when it holds
    them, or else build/model_tables, into which the sign-off grid is swept at those corners when it lacks them."""
    given = request.config.getoption("--tables")
    if given:
        return Path(given)
    names = sorted(set(model_corners(request.config, "presyn")) | set(model_corners(request.config, "buffer")))
    for folder in (tables.TABLES, MODEL_TABLES):
        if _covers(folder, names):
            return folder
    tables.sweep(MODEL_TABLES, tables.SIGNOFF, stream=io.StringIO(), corners=names)
    return MODEL_TABLES


def listed_points(keys, corners, misses):
    """A parameter of each key at each corner, marked as an expected failure with its reason where misses lists it."""
    return [pytest.param(key, name, id=f"{key}-{name}",
                         marks=[pytest.mark.xfail(reason=f"listed miss: {misses[key, name]}")] if (key, name) in misses else [])
            for key in keys for name in corners]
