"""The layout check's command line as the tests call it, with its printed figures read back."""

from hadtick.check import layout


def run(capsys, arguments):
    """Exit code, figures by name, the error text and the notes of one run of the layout check."""
    code = layout.main([str(argument) for argument in arguments])
    output, errors = capsys.readouterr()
    figures = {}
    notes = []
    for line in output.splitlines():
        if line.startswith("#"):
            notes.append(line[2:])
            continue
        name, value = line.split(" = ")
        figures[name] = int(value)
    return code, figures, errors, notes
