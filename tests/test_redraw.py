import copy
import json

import pytest

from conftest import CASES, ROOT, need
from mallard_cells.vref.sizing.report import insert_section, redraw, redrawn_section

TABLE = json.loads((ROOT / "cells" / "vref" / "sizing.json").read_text())
# the table of the first study after the latch-up redraw, with its record of what changed
REDRAWN = json.loads((CASES / "redrawn_sizing.json").read_text())
PAGE = "Title\n=====\n\nIntro.\n\nKept sizes\n----------\n\nSizes.\n"


def test_the_committed_table_is_as_drawn():
    need("magic")
    table, changed = redraw(copy.deepcopy(TABLE))
    assert changed == []
    assert table == TABLE


def test_a_stale_junction_and_well_are_drawn_again():
    need("magic")
    stale = copy.deepcopy(TABLE)
    stale["devices"]["M3"]["junctions"][0]["pd"] += 5
    stale["pockets"]["dnw_m12"]["deep_nwell"]["area"] -= 1
    stale.pop("redrawn", None)
    table, changed = redraw(stale)
    assert changed == ["M3", "dnw_m12"]
    assert table["devices"] == TABLE["devices"] and table["pockets"] == TABLE["pockets"]
    assert table["redrawn"]["changed"] == ["M3", "dnw_m12"]
    assert table["chosen_by"] == TABLE["chosen_by"]


def test_the_section_names_each_change():
    section = "\n".join(redrawn_section(REDRAWN))
    assert "M3 is drawn in 2 rows (AD 88.8 um2, PD 622 um)" in section
    assert "the deep n-well of dnw_stage2 is 993.847 um2 and 133.17 um" in section
    assert redrawn_section({key: value for key, value in REDRAWN.items() if key != "redrawn"}) == []


def test_the_section_goes_before_the_kept_sizes_once():
    section = ["Redrawn junctions", "-----------------", "", "First.", ""]
    page = insert_section(PAGE, section)
    assert page.index("Redrawn junctions") < page.index("Kept sizes")
    again = insert_section(page, ["Redrawn junctions", "-----------------", "", "Second.", ""])
    assert again.count("Redrawn junctions") == 1 and "Second." in again and "First." not in again
    assert insert_section(again, []) == PAGE


def test_a_page_without_the_kept_sizes_fails():
    with pytest.raises(ValueError):
        insert_section("Title\n=====\n", ["Redrawn junctions", "-----------------", ""])


def test_the_section_counts_rows_not_junctions():
    # M14 is one row of four series devices and two dummies, six junctions in the table
    table = copy.deepcopy(REDRAWN)
    table["redrawn"] = {**table["redrawn"], "changed": ["M14", "M3"]}
    assert len(table["devices"]["M14"]["junctions"]) == 6
    section = "\n".join(redrawn_section(table))
    assert "M14 is drawn in 1 row (" in section
    assert "M3 is drawn in 2 rows (" in section
