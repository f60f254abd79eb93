# ============================================================================
# test_documents.py
# Sizes and currents in the documents against the netlists
# ============================================================================
# A document quotes a device as `CELL/DEVICE`, optionally followed by its
# values in parentheses: (W 492.854 um, L 1 um, nf 48, W*L 493 um^2, 70 uA).
# W, L, nf and W*L are compared with the netlist line; a current, resistance
# or capacitance must be one that the device's tag states. A size written
# anywhere else, or a design current in the block table or a fix, fails.
import math
import re
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "documents"
DOCS  = ["README.md", "doc/design_review.rst"]

QUOTE = re.compile(r"`(\w+)/(X\w+)`(?:\s*\(([^()]*)\))?")
NUMBER = r"(\d+(?:[.,]\d+)*)"
ITEMS = [
    ("area", re.compile(rf"^W\s*[*·]\s*L\s+{NUMBER}\s*(?:um\^2|um²|µm²)$")),
    ("W",    re.compile(rf"^W\s+{NUMBER}\s*(?:um|µm)$")),
    ("L",    re.compile(rf"^L\s+{NUMBER}\s*(?:um|µm)$")),
    ("nf",   re.compile(rf"^nf\s+{NUMBER}$")),
    ("tag",  re.compile(rf"^{NUMBER}\s*(uA|µA|kohm|pF)$")),
]
BARE_SIZE = [
    re.compile(r"\b[WL]\s*=?\s*\d+(?:\.\d+)?\s*(?:um|µm)\b"),
    re.compile(r"\bat L \d"),
    re.compile(r"\bW\s*[*·]\s*L\s*(?:of\s*)?\d"),
    re.compile(r"(?<![\d,.])(?<!cell is )\d[\d,]*(?:\.\d+)?\s*(?:um\^2|um²|µm²)"),
]
BARE_CURRENT = re.compile(r"\d+(?:\.\d+)?\s*(?:uA|µA)\b")


class QuoteError(ValueError):
    pass


# ---- netlists ---------------------------------------------------------------------

def read_netlists(folder):
    """{(cell, DEVICE): (device line, the comment lines right above it)} in folder/*.spice."""
    out = {}
    for path in sorted(Path(folder).glob("*.spice")):
        cell, tag = None, ""
        for line in path.read_text().splitlines():
            if line.lower().startswith(".subckt"):
                cell, tag = line.split()[1], ""
            elif line.startswith("*"):
                tag += line + "\n"
            elif line.startswith("X") and cell:
                out[(cell, line.split()[0])] = (line, tag)
                tag = ""
            elif not line.strip():
                tag = ""
    if not out:
        raise QuoteError(f"no device in {folder}")
    return out


def param(line, name):
    m = re.search(rf"\b{name}\s*=\s*([0-9.eE+-]+)", line)
    if not m:
        raise QuoteError(f"no {name} in: {line[:60]}")
    return float(m.group(1))


def number(text):
    return float(text.replace(",", ""))


def agrees(quoted_text, actual):
    """A quoted figure agrees when it is the actual value rounded to its own digits."""
    quoted = number(quoted_text)
    digits = quoted_text.replace(",", "").split(".")
    step = 10.0 ** -(len(digits[1]) if len(digits) > 1 else 0)
    return abs(quoted - actual) <= max(step / 2, 1e-6 * abs(actual)) * (1 + 1e-9)


def tag_figures(text, unit):
    units = {"uA": "(?:uA|µA)", "µA": "(?:uA|µA)", "kohm": "kohm", "pF": "pF"}[unit]
    return [number(x) for x in re.findall(rf"{NUMBER}\s*{units}\b", text)]


# ---- quotes -----------------------------------------------------------------------

def check_quote(netlists, cell, device, values):
    """Problems (strings) of one quote against the netlists."""
    if (cell, device) not in netlists:
        return [f"{cell}/{device}: no such device in ip/"]
    line, tag = netlists[(cell, device)]
    problems = []
    for item in [v.strip() for v in (values or "").split(",") if v.strip()]:
        for kind, pattern in ITEMS:
            m = pattern.match(item)
            if m:
                break
        else:
            problems.append(f"{cell}/{device}: cannot read '{item}'")
            continue
        if kind == "area":
            actual = param(line, "W") * param(line, "L")
        elif kind == "tag":
            if not any(math.isclose(number(m.group(1)), f, rel_tol=1e-9) for f in tag_figures(tag, m.group(2))):
                problems.append(f"{cell}/{device}: '{item}' is not in its tag: {tag.strip()}")
            continue
        else:
            actual = param(line, kind)
        if not agrees(m.group(1), actual):
            problems.append(f"{cell}/{device}: '{item}' against {kind} {actual:g} in the netlist")
    return problems


def block_table_rows(text):
    """The description cell of each row of the README's block table (header "| block | file |")."""
    rows, inside = [], False
    for line in text.splitlines():
        if line.startswith("| block | file |"):
            inside = True
        elif inside and line.startswith("|"):
            cells = [c.strip() for c in line.strip("|").split("|")]
            if len(cells) >= 3 and not set(cells[2]) <= set("-: "):
                rows.append(cells[2])
        elif inside:
            break
    return rows


def review_fix_cells(text):
    """Text of the Fix column (fourth cell) of every list-table row in the review table."""
    cells, index = [], None
    for line in text.splitlines():
        s = line.strip()
        if s.startswith("* - "):
            index = None if s[4:] == "Finding" else 0
        elif s.startswith("- ") and index is not None:
            index += 1
            if index == 3:
                cells.append(s[2:])
        elif not s:
            index = None
    return cells


def check_document(name, text, netlists):
    """Every problem of one document: wrong quotes, bare sizes, bare design currents."""
    problems = []
    for m in QUOTE.finditer(text):
        problems += check_quote(netlists, m.group(1), m.group(2), m.group(3))
    rest = QUOTE.sub(" ", text)
    flat = re.sub(r"\s+", " ", rest)
    for pattern in BARE_SIZE:
        for m in pattern.finditer(flat):
            problems.append(f"{name}: size without its device: '{m.group(0)}'")
    design = block_table_rows(rest) if name.endswith(".md") else review_fix_cells(rest)
    for cell in design:
        for m in BARE_CURRENT.finditer(cell):
            problems.append(f"{name}: design current without its device: '{m.group(0)}'")
    return problems


# ---- the project's documents ---------------------------------------------------------

@pytest.mark.parametrize("doc", DOCS)
def test_documents_quote_the_netlists(doc):
    netlists = read_netlists(ROOT / "ip")
    text = (ROOT / doc).read_text()
    assert check_document(doc, text, netlists) == []


def test_documents_quote_some_devices():
    """The check has something to read: each document quotes devices."""
    for doc in DOCS:
        assert len(QUOTE.findall((ROOT / doc).read_text())) >= 3, doc


# ---- known answers ---------------------------------------------------------------------

def cases():
    return read_netlists(CASES)


def test_a_right_quote_passes():
    assert check_quote(cases(), "cell_a", "XM1", "W 492.854 um, L 1 um, nf 48, 70 uA") == []
    assert check_quote(cases(), "cell_a", "XM1", "W*L 493 um^2") == []


def test_a_size_off_by_a_factor_of_two_fails():
    assert check_quote(cases(), "cell_a", "XM1", "W 985.708 um")
    assert check_quote(cases(), "cell_a", "XM1", "L 2 um")
    assert check_quote(cases(), "cell_a", "XM1", "W*L 986 um^2")


def test_a_rounded_quote_must_round_to_the_netlist():
    assert check_quote(cases(), "cell_a", "XM1", "W 492.9 um") == []
    assert check_quote(cases(), "cell_a", "XM1", "W 492.8 um")


def test_a_current_not_in_the_tag_fails():
    assert check_quote(cases(), "cell_a", "XM1", "140 uA")
    assert check_quote(cases(), "cell_a", "XM2", "70 uA") == []
    assert check_quote(cases(), "cell_a", "XM2", "35 uA")


def test_a_missing_device_or_garbled_item_fails():
    assert check_quote(cases(), "cell_a", "XM9", "W 1 um")
    assert check_quote(cases(), "cell_b", "XM1", "")
    assert check_quote(cases(), "cell_a", "XM1", "about 70 uA")


def test_bare_sizes_and_design_currents_fail():
    text = (CASES / "bare.md").read_text()
    problems = check_document("bare.md", text, cases())
    assert any("'L 2 um'" in p for p in problems)
    assert any("'at L 4'" in p for p in problems)
    assert any("'140 uA'" in p for p in problems)
    assert any("'323 um²'" in p for p in problems)
    assert not any("22,732" in p or "'210 uA'" in p for p in problems)
    assert not any("'4.98 uA'" in p for p in problems)      # a result, not in the block table
    assert not any("XM1" in p for p in problems)             # its quote is right


def test_review_fix_column_is_read():
    text = (CASES / "review.rst").read_text()
    assert review_fix_cells(text) == ["Tail at 140 uA", "`cell_a/XM1` (70 uA)"]
    problems = check_document("review.rst", text, cases())
    assert problems == ["review.rst: design current without its device: '140 uA'"]


def test_an_empty_netlist_folder_fails(tmp_path):
    with pytest.raises(QuoteError):
        read_netlists(tmp_path)
