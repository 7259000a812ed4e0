import json

import pytest

from murva import stamp
from test_model import params


def _written(tmp_path, **source):
    settings = params()
    settings.source = {"strobe": "short table", "run": "model bench", **source}
    path = tmp_path / "params.json"
    settings.to_json(path)
    return path


def test_stamp_adds_the_commit_and_keeps_every_figure(tmp_path):
    source = _written(tmp_path)
    stamp.stamp(source, tmp_path / "tt.json", "45b3946abc12")
    kept = json.loads((tmp_path / "tt.json").read_text())
    made = json.loads(source.read_text())
    assert kept["source"] == {**made["source"], "commit": "45b3946abc12"}
    assert {name: value for name, value in kept.items() if name != "source"} == \
           {name: value for name, value in made.items() if name != "source"}


@pytest.mark.parametrize("commit", ["", "HEAD", "45b39", "45b3946-dirty"])
def test_stamp_refuses_what_is_not_a_commit(tmp_path, commit):
    with pytest.raises(ValueError):
        stamp.stamp(_written(tmp_path), tmp_path / "tt.json", commit)
    assert not (tmp_path / "tt.json").exists()


def test_stamp_refuses_parameters_that_name_no_strobe_method(tmp_path):
    source = _written(tmp_path)
    data = json.loads(source.read_text())
    del data["source"]["strobe"]
    source.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        stamp.stamp(source, tmp_path / "tt.json", "45b3946")
    assert stamp.main([str(tmp_path / "missing.json"), str(tmp_path / "tt.json"), "--commit", "45b3946"]) == 1
