import pytest

from retab import RetabError, pending


def test_every_unbuilt_part_is_pending():
    assert pending.absent() == []


def test_dropped_row_is_found(tmp_path):
    path = tmp_path / "pending"
    path.write_text("".join(line + "\n" for line in pending.PENDING.read_text().split("\n")
                            if not line.startswith("retab:bench:swing ")))
    assert pending.absent(path) == ["retab:bench:swing"]


def test_row_without_reason_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text(pending.PENDING.read_text() + "retab:cell:retab_spare  later\n")
    with pytest.raises(RetabError, match="three words"):
        pending.rows(path)


def test_row_listed_twice_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text(pending.PENDING.read_text() + "retab:bench:loop  not written yet either\n")
    with pytest.raises(RetabError, match="twice"):
        pending.rows(path)


def test_missing_list_fails(tmp_path):
    with pytest.raises(RetabError, match="cannot read"):
        pending.rows(tmp_path / "pending")


def test_built_bench_needs_no_row(tmp_path):
    configuration = tmp_path / "driver.toml"
    configuration.write_text(pending.spec.CONFIGURATION.read_text()
                             + '\n[[cell]]\nname = "retab_row32"\n\n[[bench]]\nname = "swing"\ndeck = "benches/swing.sp"\n')
    keys = pending.wanted(configuration_path=configuration)
    assert "retab:bench:swing" not in keys and "retab:cell:retab_row32" not in keys
    assert "retab:bench:spike" in keys and "retab:bench:loop" in keys
    assert not [key for key in keys if not key.startswith("retab:")]


def test_unbuilt_cell_and_planted_fault_are_wanted_until_built(tmp_path):
    configuration = tmp_path / "driver.toml"
    text = pending.spec.CONFIGURATION.read_text()
    configuration.write_text(text.replace('name = "retab_buffer"', 'name = "retab_spare"')
                             .replace('name = "buffer_quarter_width_offset"', 'name = "spare_fault"'))
    keys = pending.wanted(configuration_path=configuration)
    assert "retab:cell:retab_buffer" in keys and "retab:fault:buffer_quarter_width_offset" in keys
    assert "retab:fault:buffer_quarter_width" not in keys
