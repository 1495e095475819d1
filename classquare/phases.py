from .errors import ClassquareError

CELL = "phases"
VIEWS = ("phases", "phases_bias")

# the counter literal that routes X and Y into the squarer, for each input order of the thesis (Table 4):
# 1 Ix+Iy, Ix, 0, Iy; 2 Ix, Ix+Iy, Iy, 0; 3 0, Ix, Ix+Iy, Iy; 4 Ix, 0, Iy, Ix+Iy
ORDERS = {1: ("bb", "ab"), 2: ("bb", "a"), 3: ("a", "b"), 4: ("ab", "b")}


def order_literals(option):
    if option not in ORDERS:
        raise ClassquareError(f"phases: input order {option!r} is not one of the options 1 to 4")
    return ORDERS[option]


def derived(sizing):
    x, y = order_literals(int(sizing.bias["order"]))
    return {"order": {"x": x, "y": y}}
