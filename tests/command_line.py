# ------------------------------------------------------------------------------
# command_line.py            one-line failure and parser checks of tests
# ------------------------------------------------------------------------------

from clampcap.method import command_line as options


def one_line_error(capsys, code):
    """The one stderr line of a failed main(); no traceback."""
    assert code != 0
    captured = capsys.readouterr()
    assert "Traceback" not in captured.err
    lines = captured.err.splitlines()
    assert len(lines) == 1, captured.err
    return lines[0]


def parser_of(module, monkeypatch):
    """The parser a module's main() builds, caught before it parses."""
    caught = []

    def parse(parser, argv, tool):
        caught.append(parser)
        return None

    monkeypatch.setattr(options, "parse", parse)
    assert module.main([]) == 1
    assert len(caught) == 1
    return caught[0]
