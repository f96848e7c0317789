import pytest

from agcell7 import magic
from agcell7.magic import LayoutError


def test_wrong_kit_refused():
    with pytest.raises(LayoutError, match=r"kit nokit: no Magic start-up file at .*nokit/libs\.tech/magic/nokit\.magicrc"):
        magic.magicrc("nokit")


def test_default_kit_found():
    assert magic.magicrc().name == "sky130A.magicrc"
    assert magic.magicrc() == magic.magicrc("sky130A")
