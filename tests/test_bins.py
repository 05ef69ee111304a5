import pytest

from tubrel import sizes

# per device: (least L, greatest L, least finger W, greatest finger W) in um
EDGES = sorted(sizes.DEVICES.items())


def size(device, l, finger, nf=2):
    return {"device": device, "w": round(finger * nf, 6), "l": l, "nf": nf}


@pytest.mark.parametrize("device, edges", EDGES)
def test_each_edge_is_accepted(device, edges):
    least_l, most_l, least_w, most_w = edges
    for l, finger in ((least_l, least_w), (most_l, most_w)):
        sizes.check_device("edge", size(device, l, finger))


@pytest.mark.parametrize("device, edges", EDGES)
def test_a_length_just_past_either_edge_is_refused(device, edges):
    least_l, most_l, least_w, _ = edges
    for l in (least_l - 0.01, most_l + 0.01):
        with pytest.raises(sizes.SizesError, match=rf"{device} has no model for l = "):
            sizes.check_device("edge", size(device, round(l, 3), least_w + 1))


@pytest.mark.parametrize("device, edges", EDGES)
def test_a_finger_just_past_either_edge_is_refused(device, edges):
    least_l, _, least_w, most_w = edges
    for finger in (least_w - 0.01, most_w + 0.01):
        with pytest.raises(sizes.SizesError, match=rf"{device} has no model for a finger of "):
            sizes.check_device("edge", size(device, least_l + 0.1, finger))


@pytest.mark.parametrize("field, value", [("w", 0), ("l", 0), ("nf", 0)])
def test_a_zero_is_refused(field, value):
    device = size("nfet_01v8_lvt", 1, 10)
    device[field] = value
    with pytest.raises(sizes.SizesError, match=rf"{field} = 0 is not"):
        sizes.check_device("zero", device)
