"""The design review table names tests that exist and pending rows that stand."""
import re

from conftest import ROOT

TABLE = ROOT / "doc" / "design_review.rst"


def cells():
    """The text of each row's last column (covered by), with its ID."""
    rows, current = [], None
    for line in TABLE.read_text().splitlines():
        m = re.match(r"   \* - (\S+)$", line)
        if m:
            current = [m.group(1), []]
            rows.append(current)
        elif current is not None:
            current[1].append(line)
    out = []
    for rid, lines in rows:
        columns = re.split(r"^     - ", "\n".join(lines), flags=re.M)
        out.append((rid, " ".join(columns[-1].split())))
    return out[1:]      # the header row


def test_every_test_the_table_names_exists():
    rows = cells()
    assert len(rows) >= 45
    named = 0
    for rid, text in rows:
        file = None
        for token in re.findall(r"(test_\w+\.py)(?:::(test_\w+))?|\b(test_\w+)\b", text):
            if token[0]:
                file = ROOT / "tests" / token[0]
                assert file.is_file(), (rid, token[0])
            name = token[1] or token[2]
            if name:
                assert file is not None, (rid, name)
                assert re.search(rf"^def {name}\(", file.read_text(), re.M), (rid, file.name, name)
                named += 1
    assert named >= 30


def test_every_pending_row_the_table_names_stands():
    pending = {line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().splitlines()
               if line.strip() and not line.startswith("#")}
    for rid, text in cells():
        for key in re.findall(r"\bplan:[\w:]+\w", text):
            assert key in pending, (rid, key)
