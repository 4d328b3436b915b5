# =============================================================================
# damage.py  spoiled copies of waveform files for failure tests
# =============================================================================

KINDS = ["garbled", "truncated", "column", "empty"]


def spoil(path, kind, line):
    """Garble, truncate or empty a written wrdata file in place."""
    lines = path.read_text().splitlines()
    if kind == "garbled":
        lines[line] = lines[line].replace("e", "x", 1)
    elif kind == "truncated":
        lines[line] = lines[line].rsplit(" ", 1)[0]
    elif kind == "empty":
        lines = []
    path.write_text("\n".join(lines) + "\n")
