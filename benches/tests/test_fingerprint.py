import pytest

from benches import margins


def inputs(folder, contents):
    paths = []
    for name, text in contents.items():
        path = folder / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        paths.append(path)
    return paths


def test_the_hash_follows_a_change_of_contents(tmp_path):
    first = margins.fingerprint(inputs(tmp_path, {"a.sp": "one", "b.sp": "two"}), base=tmp_path)
    second = margins.fingerprint(inputs(tmp_path, {"a.sp": "one", "b.sp": "three"}), base=tmp_path)
    assert first != second


def test_the_hash_follows_a_change_of_name(tmp_path):
    first = margins.fingerprint(inputs(tmp_path / "x", {"a.sp": "one", "b.sp": "two"}), base=tmp_path / "x")
    second = margins.fingerprint(inputs(tmp_path / "y", {"a.sp": "one", "c.sp": "two"}), base=tmp_path / "y")
    assert first != second


def test_the_hash_of_one_input_is_not_that_of_another(tmp_path):
    first = margins.fingerprint(inputs(tmp_path / "x", {"a.sp": "one"}), base=tmp_path / "x")
    second = margins.fingerprint(inputs(tmp_path / "y", {"a.sp": "two"}), base=tmp_path / "y")
    assert first != second


def test_the_hash_stays_when_the_inputs_come_in_another_order(tmp_path):
    paths = inputs(tmp_path, {"a.sp": "one", "b.sp": "two", "c/d.sp": "three"})
    assert margins.fingerprint(paths, base=tmp_path) == margins.fingerprint(paths[::-1], base=tmp_path)


def test_the_hash_is_the_same_from_another_checkout(tmp_path):
    first = margins.fingerprint(inputs(tmp_path / "x", {"a.sp": "one"}), base=tmp_path / "x")
    second = margins.fingerprint(inputs(tmp_path / "y", {"a.sp": "one"}), base=tmp_path / "y")
    assert first == second


def test_an_input_outside_the_base_fails(tmp_path):
    (path,) = inputs(tmp_path, {"a.sp": "one"})
    with pytest.raises(margins.MarginError, match="outside"):
        margins.fingerprint([path], base=tmp_path / "sub")


def test_a_missing_input_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        margins.fingerprint([tmp_path / "none.sp"], base=tmp_path)
