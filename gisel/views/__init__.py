"""Views written from a cell plan"""

GENERATOR = "gisel build (make views)"


def header(comment: str, generator: str = GENERATOR) -> str:
    """First line of every written view, naming the command that wrote it."""
    return f"{comment} written by {generator}; edit the cell plans in gisel/, not this file"
