"""Wire loads of the levels: what the drawn column carries, and what lies outside it.

The column's figures are the drawn column's extraction (Magic, 'c', 2026-12-26): the total
capacitance on each port net inside one column, coupling counted whole. Outside the columns
lies the hop from a driver to the first column, and, where a column's drawn track stops short
of its 15.5 um width, the rest of that track under each of the 16 columns.
"""

COLUMNS = 16
# fF on each port net inside one drawn column
COLUMN_PORT_FF = {"WWL": 3.3, "RWL": 4.6, "PRE_B": 1.3, "WEN": 2.9, "SAE": 7.5, "VREF": 0.3, "D": 2.6, "Q": 7.2}
# fF on the bitlines inside one drawn column
COLUMN_BITLINE_FF = {"RBL": 21.6, "WBL": 14.5, "WBLB": 13.2}
# a Metal2 track across one column, 15.5 um at about 0.15 fF/um with coupling
TRACK_FF = 2.3
# from a driver in the decoder or control to the first column, about 20 um
HOP_FF = 3.0


# the lines that run across all 16 columns
ACROSS = ("WWL", "RWL", "PRE_B", "WEN", "SAE", "VREF")


def outside_ff(net):
    """Wire on a line across the 16 columns that no drawn column carries."""
    if net not in ACROSS:
        raise ValueError(f"{net} does not run across the columns")
    return round(HOP_FF + COLUMNS * max(TRACK_FF - COLUMN_PORT_FF[net], 0.0), 1)


def across_ff(net, columns):
    """Wire of a line across some of the drawn columns, with what lies outside them: a slice's stand-in."""
    return round(columns * COLUMN_PORT_FF[net] + outside_ff(net), 1)
