from . import sizing as sizings


def derived(chosen):
    """Mirror ratio k, M3's ratio r3 and the replica's current (uA) of a squarer sizing."""
    d = chosen.devices
    return {"k": d["mo"].count / d["mi"].count, "r3": d["m3"].count / d["m1"].count,
            "replica_ua": chosen.bias["io_ua"] / d["m1"].count}
