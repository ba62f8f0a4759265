"""Reads the "name = value" lines that the project's scripts print."""


def parse_figures(out):
    figures = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures
