"""Gate-oxide voltage of the stage's booster and switch devices, from saved node voltages."""

import numpy as np

# A formed channel shields the oxide from the bulk, so gate-to-bulk voltage counts only while
# the device has no channel: gate-to-source and gate-to-drain both under this threshold in the
# device's on direction (sg13_lv, about 0.4 V)
CHANNEL = 0.4

# booster device: (drain, gate, source, bulk, polarity), as in spice/switch_boost.spice
BOOSTER = {
    "xcharge": ("top", "gate", "vdd", "top", "p"),
    "xbottom": ("bottom", "hold", "0", "0", "n"),
    "xholdup": ("hold", "en", "vdd", "vdd", "p"),
    "xholddown": ("hold", "en", "0", "0", "n"),
    "xinput": ("a", "gate", "bottom", "0", "n"),
    "xpass": ("gate", "pass", "top", "top", "p"),
    "xpassoff": ("pass", "gate", "top", "top", "p"),
    "xpasson": ("pass", "en", "bottom", "0", "n"),
    "xpasstrack": ("pass", "gate", "bottom", "0", "n"),
    "xcascode": ("gate", "vdd", "middle", "0", "n"),
    "xdischarge": ("middle", "enb", "0", "0", "n"),
}
INTERNAL = ("top", "bottom", "hold", "pass", "middle")

# booster instance in switch_boost: its input a, gate, en and enb as nets of krevan_stage
BOOSTERS = {
    "xinputp": ("vinp", "ginp", "p1", "p1b"),
    "xinputn": ("vinn", "ginn", "p1", "p1b"),
    "xbiasnp": ("vcm", "gbnp", "p1e", "p1eb"),
    "xbiasnn": ("vcm", "gbnn", "p1e", "p1eb"),
    "xbiaspp": ("vcm", "gbpp", "p1e", "p1eb"),
    "xbiaspn": ("vcm", "gbpn", "p1e", "p1eb"),
    "xresetp": ("vcm", "grstp", "p1", "p1b"),
    "xresetn": ("vcm", "grstn", "p1", "p1b"),
}

# switch devices of mdac_core: (drain, gate, source), bulk on vss
SWITCHES = {
    "input p": ("vinp", "ginp", "platep"),
    "input n": ("vinn", "ginn", "platen"),
    "bias np": ("ngatep", "gbnp", "vbn"),
    "bias nn": ("ngaten", "gbnn", "vbn"),
    "bias pp": ("pgatep", "gbpp", "vbp"),
    "bias pn": ("pgaten", "gbpn", "vbp"),
    "reset p": ("voutp", "grstp", "vcm"),
    "reset n": ("voutn", "grstn", "vcm"),
}
TOP_LEVEL = {"vinp", "vinn", "vcm", "vbn", "vbp", "voutp", "voutn", "vdd", "0"}


def stage_node(net, instance="xdut"):
    """The saved vector name of a net of krevan_stage."""
    if net in TOP_LEVEL:
        return net
    return f"{instance}.{net}"


def stage_devices():
    """Every device as a name, its (drain, gate, source, bulk) vector names and its polarity."""
    devices = {}
    for booster, (a, gate, en, enb) in BOOSTERS.items():
        ports = {"a": stage_node(a), "gate": stage_node(gate), "en": stage_node(en), "enb": stage_node(enb),
                 "vdd": "vdd", "0": "0"}
        for name in INTERNAL:
            ports[name] = f"xdut.xboost.{booster}.xbooster.{name}"
        for device, terminals in BOOSTER.items():
            devices[f"{booster}.{device}"] = tuple(ports[terminal] for terminal in terminals[:4]) + (terminals[4],)
    for switch, (drain, gate, source) in SWITCHES.items():
        devices[f"switch {switch}"] = (stage_node(drain), stage_node(gate), stage_node(source), "0", "n")
    return devices


def worst_devices(run, devices, after=0.0):
    """(device, terminal, volts) for every device, worst first, over time >= after."""
    if "time" not in run:
        raise ValueError("the run has no time column")
    keep = np.asarray(run["time"]) >= after
    if not keep.any():
        raise ValueError("the run ends before the settled part")

    def volts(name):
        if name == "0":
            return np.zeros(int(keep.sum()))
        for key in (name, f"v({name})"):
            if key in run:
                return np.asarray(run[key])[keep]
        raise KeyError(f"node {name} was not saved")

    result = []
    for device, (drain, gate, source, bulk, polarity) in devices.items():
        vg = volts(gate)
        to_source, to_drain = vg - volts(source), vg - volts(drain)
        sign = 1 if polarity == "n" else -1
        channel = (sign * to_source > CHANNEL) | (sign * to_drain > CHANNEL)
        to_bulk = np.where(channel, 0.0, np.abs(vg - volts(bulk)))
        across = {"source": np.max(np.abs(to_source)), "drain": np.max(np.abs(to_drain)), "bulk": np.max(to_bulk)}
        pair = max(across, key=across.get)
        result.append((device, pair, float(across[pair])))
    return sorted(result, key=lambda row: row[2], reverse=True)
