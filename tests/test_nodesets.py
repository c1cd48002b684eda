from pathlib import Path

from tools import nodesets

BENCHES = Path(__file__).parent.parent / "benches"


def test_includes_match_the_list():
    for name, text in nodesets.texts().items():
        assert (BENCHES / name).read_text() == text


def test_one_parameter_a_net_in_list_order():
    listed = nodesets.nets()
    setsnets = [line.split("(")[1].split(")")[0] for line in nodesets.texts()["nodesets.inc"].splitlines()
                if line.startswith(".nodeset")]
    assert setsnets == listed
