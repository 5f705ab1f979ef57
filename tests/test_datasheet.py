"""Tests of the KIRPA datasheets."""

import re
import shutil
from dataclasses import replace
from pathlib import Path

import tomllib

import docutils.core
import pypdf
import pytest
from docutils import nodes

from kirpa import datasheet, dpdn, energy, liberty, spec

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "cells" / "and2"
NAME = "kirpa_and2_1"
CASES = ROOT / "tests" / "cases" / "datasheet"
BROKEN = CASES / "broken"
ENERGY_CASES = ROOT / "tests" / "cases" / "energy" / "reports"
COMMITTED_RST = ROOT / "doc" / "datasheets" / f"{NAME}.rst"
SIZING_REPORT = ROOT / "reports" / "sizing" / f"{NAME}.md"
PREDECESSOR = CELL / "predecessor.toml"
WAITING = (f"it is written once {SIZING_REPORT.relative_to(ROOT)} exists and make datasheets has run "
           "with the widths it names")

# Broken sizing reports: case, words the message must hold
BROKEN_SIZING = [
    ("without_widths", "no section '## Chosen widths'"),
    ("without_run", "expected one 'Run: ' line, found 0"),
    ("garbled_width", "width '1.1.5' of w_foot is not a number"),
    ("other_widths", "w_a 0.9 against 0.8"),
]

# Broken energy reports: case, words the message must hold
BROKEN_ENERGY = [
    ("garbled_value", "garbled value of nsd_pct at tt: '0.71.1'"),
    ("missing_row", "the table has no row for nsd_pct"),
    ("without_run", "expected one 'Run: ' line, found 0"),
    ("garbled_heading", "garbled table heading"),
    ("without_skew", "the energy report has no row skew_a_ned_pct at tt"),
]


def repository_paths(**changes):
    """Return the generator's default paths, with some replaced."""
    paths = datasheet.Paths(
        spec=ROOT / "spec" / "kirpa.toml",
        libraries=ROOT / "views" / "lib",
        lef=ROOT / "views" / "lef",
        gds=ROOT / "build" / "gds",
        energy=ROOT / "reports" / "energy",
        sizing=ROOT / "reports" / "sizing",
        sizes=ROOT / "sizes",
        backend=ROOT / "reports" / "backend.md",
        doc=ROOT / "doc" / "datasheets",
        pdf=ROOT / "build" / "datasheets",
    )
    return replace(paths, **changes)


def case_paths(folder, **changes):
    """Return paths that read the sizing test input and write into folder."""
    chosen = {"sizing": CASES / "sizing", "sizes": CASES / "sizes", "doc": folder / "doc", "pdf": folder / "pdf"}
    return repository_paths(**{**chosen, **changes})


def build(paths):
    return datasheet.build(CELL, paths, lambda line: print(f"datasheet: {line}"))


def build_fails(paths):
    """Run the generator, expecting it to fail, and return its message."""
    with pytest.raises(datasheet.DatasheetError) as error:
        build(paths)
    print(f"failed as expected: {error.value}")
    return str(error.value)


# Reading the page back

def tables(text):
    """Return the tables of an rst text as title -> rows of cell texts; an untitled table goes by its first cell."""
    document = docutils.core.publish_doctree(text, settings_overrides={"report_level": 5})
    found = {}
    for table in document.findall(nodes.table):
        rows = [[entry.astext().strip() for entry in row.findall(nodes.entry) if entry.parent is row]
                for row in table.findall(nodes.row) if row.parent.parent.parent is table]
        titles = [title.astext() for title in table.children if isinstance(title, nodes.title)]
        found[titles[0] if titles else rows[0][0]] = rows
    return found


def plain_text(text):
    return docutils.core.publish_doctree(text, settings_overrides={"report_level": 5}).astext()


def shown_as(shown, value, decimals):
    """Check that a number on the page is its source rounded to the page's decimals."""
    wanted = f"{value:.{decimals}f}"
    print(f"  {shown} against {value:.6g}")
    assert shown == wanted, f"the page shows {shown}, its source rounds to {wanted}"


def read_sizing_table(path):
    """Read the chosen widths of a sizing report, apart from the generator's own reader."""
    lines = Path(path).read_text().splitlines()
    start = lines.index("## Chosen widths") + 1
    while not lines[start].startswith("|"):
        start += 1
    end = start
    while end < len(lines) and lines[end].startswith("|"):
        end += 1

    # Skip the heading and the separator
    return [[cell.strip() for cell in row.strip("|").split("|")] for row in lines[start + 2:end]]


def read_lef_size(path):
    match = re.search(r"SIZE (\S+) BY (\S+) ;", Path(path).read_text())
    return float(match.group(1)), float(match.group(2))


def check_page(text, paths):
    """Compare each number on the page with the file it comes from."""
    values = spec.load(paths.spec)
    assert text.splitlines()[0] == datasheet.GENERATED
    found = tables(text)
    print(f"tables on the page: {', '.join(found)}")
    corners = [corner for corner in values.corners.values() if corner.ci]
    cells = {corner.name: liberty.read(paths.libraries / f"{liberty.library_name(corner)}.lib")[2][NAME]
             for corner in corners}

    # Pins against the Liberty capacitances
    print("pins")
    pins = found["pin"]
    assert pins[0][3:] == [f"C at {corner.name} (fF)" for corner in corners]
    for pin, direction, _, *capacitances in pins[1:]:
        if direction == "input":
            for corner, shown in zip(corners, capacitances):
                shown_as(shown, cells[corner.name].capacitance[pin], 3)
        else:
            assert capacitances == ["", ""]
    assert sorted(row[0] for row in pins[1:] if row[1] == "input") == sorted(cells["tt"].inputs)

    # CLK arcs against the Liberty tables at the centre point
    print("timing")
    slew, load = len(values.characterise.slews) // 2, len(values.characterise.loads) // 2
    title = (f"CLK to output at {values.characterise.slews[slew] * 1000:g} ps input slew and "
             f"{values.characterise.loads[load]:g} fF load")
    assert title == "CLK to output at 100 ps input slew and 5 fF load"
    arcs = found[title]
    assert len(arcs) == 5
    for arc, *shown in arcs[1:]:
        match = re.fullmatch(r"CLK (rise|fall) to (\w+) (rise|fall), (evaluation|precharge)", arc)
        assert match, f"unread arc {arc!r}"
        edge, output = match.group(3), match.group(2)
        for place, corner in enumerate(corners):
            arc_tables = [group.tables for group in cells[corner.name].timings
                          if group.output == output and group.related == "CLK"][0]
            shown_as(shown[2 * place], arc_tables[f"cell_{edge}"][(slew, load)] * 1000, 0)
            shown_as(shown[2 * place + 1], arc_tables[f"{edge}_transition"][(slew, load)] * 1000, 0)

    # Energy against the energy report and the spec's limits
    print("energy")
    report = energy.read_report(paths.energy / f"{NAME}.md")
    limits = {"mean_fj": values.targets.energy_max_two_pairs, "spread_fj": values.targets.absolute_spread_max_two_pairs,
              "ned_pct": values.targets.energy_spread_max, "nsd_pct": values.targets.energy_deviation_max,
              "input_ratio": values.targets.input_cap_ratio_max}
    rows = {row[0]: row[1:] for row in found["Energy per evaluation"][1:]}
    for name, heading, decimals, _, _ in datasheet.ENERGY_ROWS:
        for corner, shown in zip(corners, rows[heading]):
            shown_as(shown, report.figures[corner.name][name][0], decimals)
        assert float(rows[heading][len(corners)]) == limits[name]
    pairs = dpdn.load_cell(ROOT / "cells" / "and2").pairs
    shown = rows[datasheet.SKEW_HEADING]
    for corner, value in zip(corners, shown):
        shown_as(value, max(report.figures[corner.name][f"skew_{true.lower()}_ned_pct"][0] for true, _ in pairs), 2)
    assert shown[len(corners)] == "none"
    wrong = sum(report.figures[corner.name][f"skew_{true.lower()}_wrong_cycles"][0]
                for true, _ in pairs for corner in corners)
    assert ("no skew case gave a wrong output" in plain_text(text)) == (wrong == 0)
    words = plain_text(text)
    assert "{" not in words and "}" not in words, "a placeholder was left unfilled"
    assert report.run.rstrip(".") in words

    # Replaced network's columns against its own report and file, read apart from the generator
    print("replaced network")
    recorded = tomllib.loads(PREDECESSOR.read_text())
    before = energy.read_report(PREDECESSOR.parent / recorded["energy"])
    assert found["Energy per evaluation"][0][len(corners) + 2:] == [f"{recorded['network']}, {corner.name}"
                                                                    for corner in corners]
    for name, heading, decimals, _, _ in datasheet.ENERGY_ROWS:
        for place, corner in enumerate(corners):
            shown_as(rows[heading][len(corners) + 1 + place], before.figures[corner.name][name][0], decimals)
    for place, corner in enumerate(corners):
        shown_as(rows[datasheet.SKEW_HEADING][len(corners) + 1 + place],
                 max(before.figures[corner.name][f"skew_{true.lower()}_ned_pct"][0] for true, _ in pairs), 2)
    for output in ("Y", "Y_N"):
        delays = " and ".join(f"{recorded['clock_rise_ps'][output][corner.name]:.0f}" for corner in corners)
        assert f"{delays} ps to {output}" in words
    assert f"covered {recorded['area_um2']:.2f} um²" in words
    assert before.run.rstrip(".") in words

    # Widths against the sizing report
    print("widths")
    chosen = read_sizing_table(paths.sizing / f"{NAME}.md")
    widths = found["Device widths, all at L = 0.15 um"]
    assert widths[0] == ["group", "devices", "width (um)"]
    for shown, wanted in zip(widths[1:], chosen):
        print(f"  {' '.join(shown)} against {' '.join(wanted)}")
    assert [[group, devices, float(width)] for group, devices, width in widths[1:]] == \
        [[group, devices, float(width)] for group, devices, width in chosen]
    run = [line.removeprefix("Run: ") for line in (paths.sizing / f"{NAME}.md").read_text().splitlines()
           if line.startswith("Run: ")][0]
    assert run.replace("`", "").rstrip(".") in words

    # Size against the LEF abstract
    print("layout")
    width, height = read_lef_size(paths.lef / f"{NAME}.lef")
    match = re.search(r"The cell is (\S+) x (\S+) um, (\S+) um², .* It is one slice high and (\d+) met2 pitches wide",
                      words)
    assert match, "the page gives no size"
    print(f"  {match.group(0)[:60]} against {width:g} x {height:g} um")
    assert (float(match.group(1)), float(match.group(2))) == (width, height)
    shown_as(match.group(3), width * height, 2)
    assert int(match.group(4)) * values.slice.met2_pitch == pytest.approx(width)
    assert "The gdstk back end draws it" in words


# Rendering

@pytest.fixture(scope="module")
def rendered(tmp_path_factory):
    """Render the committed sources with the sizing test input in place of the missing report."""
    folder = tmp_path_factory.mktemp("datasheet")
    paths = case_paths(folder)
    rst, pdf = build(paths)
    return paths, rst, pdf


def test_sources_with_the_sizing_test_input_render_one_page(rendered):
    _, _, pdf = rendered
    pages = len(pypdf.PdfReader(str(pdf)).pages)
    print(f"{pdf.name}: {pages} page")
    assert pages == 1


def test_picture_is_a_small_png(rendered):
    paths, _, _ = rendered
    picture = paths.doc / f"{NAME}.png"
    content = picture.read_bytes()
    print(f"{picture.name}: {len(content)} bytes")
    assert content.startswith(b"\x89PNG")
    assert len(content) < 100_000


def test_page_written_from_the_sizing_test_input_matches_its_sources(rendered):
    paths, rst, _ = rendered
    check_page(rst.read_text(), paths)


def test_committed_sources_render_one_page(tmp_path):
    if not SIZING_REPORT.is_file():
        pytest.fail(f"{SIZING_REPORT.relative_to(ROOT)} is missing, so the committed sources cannot make a page")
    _, pdf = build(repository_paths(doc=tmp_path / "doc", pdf=tmp_path / "pdf"))
    assert len(pypdf.PdfReader(str(pdf)).pages) == 1


def test_committed_page_matches_its_sources():
    if not COMMITTED_RST.is_file():
        pytest.fail(f"{COMMITTED_RST.relative_to(ROOT)} is missing; {WAITING}")
    check_page(COMMITTED_RST.read_text(), repository_paths())


def test_two_page_pdf_fails(tmp_path):
    pdf = tmp_path / "two.pdf"
    writer = pypdf.PdfWriter()
    writer.add_blank_page(595, 842)
    writer.add_blank_page(595, 842)
    writer.write(str(pdf))
    with pytest.raises(datasheet.DatasheetError, match="two.pdf: 2 pages, a datasheet is one page"):
        datasheet.check_pages(pdf)


def test_one_page_pdf_passes(tmp_path):
    pdf = tmp_path / "one.pdf"
    writer = pypdf.PdfWriter()
    writer.add_blank_page(595, 842)
    writer.write(str(pdf))
    datasheet.check_pages(pdf)
    print(f"{pdf.name}: one page")


def test_unreadable_pdf_fails(tmp_path):
    pdf = tmp_path / "broken.pdf"
    pdf.write_text("not a PDF\n")
    with pytest.raises(datasheet.DatasheetError, match="broken.pdf: cannot read"):
        datasheet.count_pages(pdf)


def test_rst2pdf_warning_fails(tmp_path):
    rst = tmp_path / "page.rst"
    rst.write_text("Title\n=====\n\n.. image:: missing.png\n")
    with pytest.raises(datasheet.DatasheetError) as error:
        datasheet.render(rst, tmp_path / "page.pdf")
    print(error.value)
    assert "page.rst: rst2pdf" in str(error.value)
    assert "missing.png" in str(error.value)


@pytest.mark.parametrize("line, wanted", [
    ("`python -m kirpa.sizing cells/and2` at commit 0123abc, seed 1.",
     "``python -m kirpa.sizing cells/and2`` at commit 0123abc, seed 1."),
    ("python -m kirpa.energy cells/and2 at commit 0123abc", "python -m kirpa.energy cells/and2 at commit 0123abc"),
    ("a lone ` and *stars* in w_a", "a lone \\` and \\*stars\\* in w\\_a"),
], ids=["code_span", "plain", "unbalanced"])
def test_run_line_becomes_rst(tmp_path, line, wanted):
    shown = datasheet.inline(line)
    print(f"{line!r} -> {shown!r}")
    assert shown == wanted
    datasheet.check_rst(f"Run as \"{shown}\".\n", tmp_path / "page.rst")


def test_rst_warning_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="page.rst"):
        datasheet.check_rst("Title\n=====\n\n.. list-table::\n\n   * - a\n   * - b\n     - c\n", tmp_path / "page.rst")


# Sources that are missing or broken

@pytest.mark.parametrize("source, path", [
    ("libraries", "kirpa__tt_025C_1v80.lib"),
    ("lef", f"{NAME}.lef"),
    ("gds", f"{NAME}.gds"),
    ("energy", f"{NAME}.md"),
    ("sizing", f"{NAME}.md"),
    ("sizes", f"{NAME}.toml"),
])
def test_missing_source_fails(tmp_path, source, path):
    empty = tmp_path / "empty"
    empty.mkdir()
    message = build_fails(case_paths(tmp_path, **{source: empty}))
    assert f"{empty / path}: cannot read" in message


def test_missing_backend_report_fails(tmp_path):
    message = build_fails(case_paths(tmp_path, backend=tmp_path / "backend.md"))
    assert f"{tmp_path / 'backend.md'}: cannot read" in message


def test_library_without_the_cell_fails(tmp_path):
    folder = tmp_path / "lib"
    shutil.copytree(ROOT / "views" / "lib", folder)
    path = folder / "kirpa__ss_100C_1v60.lib"
    path.write_text(path.read_text().replace(f"cell ({NAME})", "cell (kirpa_other_1)"))
    message = build_fails(case_paths(tmp_path, libraries=folder))
    assert message == f"{path} holds no cell {NAME}"


def test_library_with_another_function_fails(tmp_path):
    folder = tmp_path / "lib"
    shutil.copytree(ROOT / "views" / "lib", folder)
    path = folder / "kirpa__tt_025C_1v80.lib"
    path.write_text(path.read_text().replace('"CLK & (A & B)"', '"CLK & (A | B)"'))
    message = build_fails(case_paths(tmp_path, libraries=folder))
    assert f"{path}: function of Y is 'CLK & (A | B)'" in message


@pytest.mark.parametrize("source, cases, case, words",
                         [("energy", ENERGY_CASES, case, words) for case, words in BROKEN_ENERGY]
                         + [("sizing", BROKEN, case, words) for case, words in BROKEN_SIZING],
                         ids=[f"energy_{case}" for case, _ in BROKEN_ENERGY]
                         + [f"sizing_{case}" for case, _ in BROKEN_SIZING])
def test_broken_report_fails(tmp_path, source, cases, case, words):
    folder = tmp_path / source
    folder.mkdir()
    shutil.copy(cases / f"{case}.md", folder / f"{NAME}.md")
    message = build_fails(case_paths(tmp_path, **{source: folder}))
    assert message.startswith(f"{folder / NAME}.md")
    assert words in message


def test_failed_page_leaves_the_documents_alone(tmp_path):
    folder = tmp_path / "sizing"
    folder.mkdir()
    shutil.copy(BROKEN / "without_widths.md", folder / f"{NAME}.md")
    build_fails(case_paths(tmp_path, sizing=folder))
    written = sorted(path.name for path in (tmp_path / "doc").glob("*")) if (tmp_path / "doc").exists() else []
    print(f"documents written: {written}")
    assert written == []


def test_main_names_the_file_on_failure(tmp_path, capsys):
    status = datasheet.main([str(CELL), "--sizing", str(tmp_path), "--sizes", str(CASES / "sizes"),
                             "--doc", str(tmp_path / "doc"), "--pdf", str(tmp_path / "pdf")])
    error = capsys.readouterr().err
    print(error)
    assert status == 1
    assert f"datasheet: error: {tmp_path / NAME}.md: cannot read" in error


# The replaced network's figures

# Broken predecessor files, written over the AND2's: old text, new text, words the message must hold
BROKEN_PREDECESSOR = [
    ("unknown_key", 'network = "bridged"', 'network = "bridged"\nwires = 3', "unknown key wires"),
    ("missing_key", "area_um2 = 46.7636\n", "", "missing key area_um2"),
    ("wrong_type", "area_um2 = 46.7636", 'area_um2 = "46.7636"', "key area_um2 has the wrong type"),
    ("zero_area", "area_um2 = 46.7636", "area_um2 = 0", "key area_um2 is not positive"),
    ("empty_network", 'network = "bridged"', 'network = " "', "key network is empty"),
    ("missing_output", "Y_N = { tt = 265.53, ss = 410.49 }\n", "", "clock_rise_ps names Y, the cell has Y, Y_N"),
    ("missing_corner", "Y = { tt = 298.7, ss = 469.64 }", "Y = { tt = 298.7 }", "clock_rise_ps.Y must give tt and ss"),
    ("negative_delay", "ss = 469.64", "ss = -469.64", "clock_rise_ps.Y.ss is not a positive number"),
    ("garbled", "[clock_rise_ps]", "[clock_rise_ps", "not valid TOML"),
]


def predecessor_folder(tmp_path, text=None):
    """Copy the AND2's predecessor file and its energy report into a folder, the file's text replaced if given."""
    folder = tmp_path / "cell"
    folder.mkdir()
    source = PREDECESSOR.read_text()
    recorded = tomllib.loads(source)
    shutil.copy(PREDECESSOR.parent / recorded["energy"], folder / "bridged.md")
    text = (source if text is None else text).replace(f'energy = "{recorded["energy"]}"', 'energy = "bridged.md"')
    (folder / "predecessor.toml").write_text(text)
    return folder


def corners_of_spec():
    return [corner for corner in spec.load(ROOT / "spec" / "kirpa.toml").corners.values() if corner.ci]


def test_cell_without_predecessor_file(tmp_path):
    cell = dpdn.load_cell(CELL)
    assert datasheet.read_predecessor(tmp_path, cell, corners_of_spec()) is None


def test_predecessor_file_is_read(tmp_path):
    cell = dpdn.load_cell(CELL)
    found = datasheet.read_predecessor(predecessor_folder(tmp_path), cell, corners_of_spec())
    print(f"{found.network}: {found.area} um2, {found.clock_rise}, {found.report.run}")
    assert found.network == "bridged"
    assert found.area == pytest.approx(46.7636)
    assert found.clock_rise["Y"]["ss"] == pytest.approx(469.64)
    assert found.report.cell == NAME


@pytest.mark.parametrize("case, old, new, words", BROKEN_PREDECESSOR, ids=[case[0] for case in BROKEN_PREDECESSOR])
def test_broken_predecessor_file_fails(tmp_path, case, old, new, words):
    text = PREDECESSOR.read_text()
    assert old in text, f"case {case} no longer matches the AND2's predecessor file"
    folder = predecessor_folder(tmp_path, text.replace(old, new))
    with pytest.raises(datasheet.DatasheetError) as error:
        datasheet.read_predecessor(folder, dpdn.load_cell(CELL), corners_of_spec())
    print(f"{case}: {error.value}")
    assert str(error.value).startswith(str(folder / "predecessor.toml"))
    assert words in str(error.value)


def test_predecessor_report_of_another_cell_fails(tmp_path):
    folder = predecessor_folder(tmp_path)
    report = folder / "bridged.md"
    report.write_text(report.read_text().replace(f"# Energy report of {NAME}", "# Energy report of kirpa_other_1"))
    with pytest.raises(datasheet.DatasheetError) as error:
        datasheet.read_predecessor(folder, dpdn.load_cell(CELL), corners_of_spec())
    print(error.value)
    assert str(error.value) == f"{report}: the report is of kirpa_other_1, not {NAME}"


def test_missing_predecessor_report_fails(tmp_path):
    folder = predecessor_folder(tmp_path)
    (folder / "bridged.md").unlink()
    with pytest.raises(datasheet.DatasheetError, match="bridged.md: cannot read"):
        datasheet.read_predecessor(folder, dpdn.load_cell(CELL), corners_of_spec())


@pytest.mark.parametrize("a_late, b_late", [(0.9, 0.7), (0.7, 0.9)])
def test_worst_skew_takes_the_larger_pair(a_late, b_late):
    cell = dpdn.load_cell(CELL)
    report = energy.read_report(ROOT / "reports" / "energy" / f"{NAME}.md")
    figures = {corner: dict(values) for corner, values in report.figures.items()}
    figures["tt"]["skew_a_ned_pct"] = (a_late, 0.0, "skew_a")
    figures["tt"]["skew_b_ned_pct"] = (b_late, 0.0, "skew_b")
    worst = datasheet.worst_skew(replace(report, figures=figures), cell, "tt")
    print(f"A late {a_late}, B late {b_late}: worst {worst}")
    assert worst == max(a_late, b_late)


def test_worst_skew_without_a_pair_fails():
    cell = dpdn.load_cell(CELL)
    report = energy.read_report(ROOT / "reports" / "energy" / f"{NAME}.md")
    figures = {corner: dict(values) for corner, values in report.figures.items()}
    del figures["ss"]["skew_b_ned_pct"]
    with pytest.raises(datasheet.DatasheetError, match="no row skew_b_ned_pct at ss"):
        datasheet.worst_skew(replace(report, figures=figures), cell, "ss")
