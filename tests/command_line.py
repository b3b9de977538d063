# ------------------------------------------------------------------------------
# command_line.py            one-line failure check shared by tests
# ------------------------------------------------------------------------------


def one_line_error(capsys, code):
    """The one stderr line of a failed main(); no traceback."""
    assert code != 0
    captured = capsys.readouterr()
    assert "Traceback" not in captured.err
    lines = captured.err.splitlines()
    assert len(lines) == 1, captured.err
    return lines[0]
