import io
from pathlib import Path

import pytest


def pytest_addoption(parser):
    parser.addoption("--tables", default=None,
                     help="a folder of full tables built by `retab tables`; the table tests sweep the short grid when it is not given")


@pytest.fixture(scope="session")
def model_tables(request):
    """Tables at the nine sign-off corners: the folder given by --tables, or else build/tables, into which the sign-off
    grid is swept when it holds no set yet."""
    from retab import tables

    folder = Path(request.config.getoption("--tables") or tables.TABLES)
    if not (folder / "index.json").is_file():
        tables.sweep(folder, tables.SIGNOFF, stream=io.StringIO())
    return folder


def listed_points(keys, corners, misses):
    """A parameter of each key at each corner, marked as an expected failure with its reason where misses lists it."""
    return [pytest.param(key, name, id=f"{key}-{name}",
                         marks=[pytest.mark.xfail(reason=f"listed miss: {misses[key, name]}")] if (key, name) in misses else [])
            for key in keys for name in corners]
