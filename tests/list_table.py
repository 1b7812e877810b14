"""Cells of the RST list-tables that the doc generators write."""


def rows(text):
    """Cells of each list-table row, in order."""
    found = []
    for line in text.split("\n"):
        if line.startswith("   * - "):
            found.append([line[7:]])
        elif line.startswith("     - "):
            found[-1].append(line[7:])
    return found
