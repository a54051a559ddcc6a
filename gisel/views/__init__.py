"""Views written from a cell plan"""

GENERATOR = "gisel build (make views)"


def header(comment: str) -> str:
    """First line of every written view, naming the command that wrote it."""
    return f"{comment} written by {GENERATOR}; edit the cell plans in gisel/, not this file"
