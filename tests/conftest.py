"""Kotile tests: figures printed after the summary.

A test appends a line to REPORTS for a figure that the CI log should show,
such as a bench's core-minutes; pytest -q would otherwise hide it.
"""

REPORTS = []


def pytest_terminal_summary(terminalreporter):
    for line in REPORTS:
        terminalreporter.write_line(line)
