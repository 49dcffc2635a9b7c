import math

import pytest

from mallard_cells.device import Device
from mallard_cells.kit import ParameterError
from mallard_cells.ring import GuardRing, SubstrateTap
from mallard_cells.geometry import Rect
from mallard_cells.stack import StackedArray


def refused(call, *args, match=None, **kwargs):
    with pytest.raises(ParameterError, match=match):
        call(*args, **kwargs)


@pytest.mark.parametrize("device, w_min, l_min", [
    ("nfet_01v8", 0.42, 0.15),
    ("nfet_g5v0d10v5", 0.42, 0.5),
    ("pfet_g5v0d10v5", 0.42, 0.5),
])
def test_device_minimum_sizes(device, w_min, l_min):
    Device.create(device, w_min, l_min)
    refused(Device.create, device, round(w_min - 0.005, 3), l_min, match="under the minimum")
    refused(Device.create, device, w_min, round(l_min - 0.005, 3), match="under the minimum")


def test_device_largest_bin():
    Device.create("nfet_01v8", 100, 100)
    refused(Device.create, "nfet_01v8", 100.005, 1, match="largest model bin")
    refused(Device.create, "nfet_01v8", 1, 100.005, match="largest model bin")


def test_device_grid():
    Device.create("nfet_01v8", 1.005, 0.155)
    refused(Device.create, "nfet_01v8", 1.001, 0.15, match="grid")
    refused(Device.create, "nfet_01v8", 1, 0.1501, match="grid")
    # 1.01 um in two fingers is 0.505 um each; 1.005 um would be 0.5025 um
    Device.create("nfet_g5v0d10v5", 1.01, 0.5, 2)
    refused(Device.create, "nfet_g5v0d10v5", 1.005, 0.5, 2, match="fingers|grid")


def test_device_fingers():
    Device.create("nfet_01v8", 2, 0.26, 2)
    refused(Device.create, "nfet_01v8", 2, 0.255, 2, match="staggers")
    Device.create("nfet_01v8", 2, 0.15, 1)
    refused(Device.create, "nfet_01v8", 1, 0.5, 0, match="1 or more")
    refused(Device.create, "nfet_01v8", 1, 0.5, -1, match="1 or more")
    refused(Device.create, "nfet_01v8", 1, 0.5, 1.5, match="whole number")
    assert Device.create("nfet_01v8", 1, 0.5, "2").fingers == 2
    refused(Device.create, "nfet_01v8", 0.8, 0.5, 2, match="under the minimum")


@pytest.mark.parametrize("garbled", ["abc", "", None, math.nan, math.inf, -1, 0, True, "1um", [1]])
def test_device_garbled_length(garbled):
    refused(Device.create, "nfet_01v8", garbled, 0.5)
    refused(Device.create, "nfet_01v8", 1, garbled)


def test_unknown_device_and_kit():
    refused(Device.create, "nfet_3v3", 1, 0.5, match="unknown device")
    refused(Device.create, 42, 1, 0.5, match="device must be a name")
    refused(Device.create, "nfet_01v8", 1, 0.5, kit="nokit", match="nokit")
    refused(StackedArray.create, "nfet_01v8", 0.42, 20, 4, kit="nokit", match="nokit")
    refused(SubstrateTap.create, kit="nokit", match="nokit")
    refused(GuardRing.around, Device.create("nfet_01v8", 1, 0.5).device, Rect(0, 0, 1000, 1000),
            kit="nokit", match="nokit")
    assert Device.create("sky130_fd_pr__nfet_01v8", 1, 0.5).device.model == "nfet_01v8"


def test_stack_series_and_columns():
    StackedArray.create("nfet_01v8", 0.42, 0.6, 4)
    refused(StackedArray.create, "nfet_01v8", 0.42, 0.58, 4, match="under the minimum")
    refused(StackedArray.create, "nfet_01v8", 0.42, 20, 0, match="1 or more")
    refused(StackedArray.create, "nfet_01v8", 0.42, 20, 4, 0, match="1 or more")
    refused(StackedArray.create, "nfet_01v8", 0.42, 20.005, 2, match="5 nm grid")
    refused(StackedArray.create, "nfet_01v8", 0.415, 20, 4, match="under the minimum")
    refused(StackedArray.create, "nfet_01v8", "20u", 20, 4)


def test_stack_columns_need_span():
    # two columns need 0.51 um of gates: 0.15 + 0.21 + 0.15 = 0.51 is just enough
    StackedArray.create("nfet_01v8", 0.42, 0.3, 2, 2)
    StackedArray.create("nfet_01v8", 0.42, 0.51, 1, 2)
    refused(StackedArray.create, "nfet_01v8", 0.42, 0.505, 1, 2, match="span")
    StackedArray.create("nfet_01v8", 0.42, 0.505, 1, 1)


def test_substrate_tap_size():
    SubstrateTap.create(0.34, 0.34)
    refused(SubstrateTap.create, 0.335, 0.5, match="at least")
    refused(SubstrateTap.create, 0.5, "x")
