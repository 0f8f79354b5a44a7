def changed(tmp_path, source, old, new, name=None):
    """A copy of a test input with one piece of its text replaced, which must be there."""
    text = source.read_text()
    assert old in text
    path = tmp_path / (name or source.name)
    path.write_text(text.replace(old, new))
    return path
