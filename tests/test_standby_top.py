"""The standby deck repeats the receiver's top with a sensed supply for each block; it must stay in step."""

from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def connections(text, supply_names):
    """Instance name -> its nets and cell, with every supply name read as vdd and vss as 0."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith(("x", "c")) or words[0].lower() == "xchannel":
            continue
        nets = ["vdd" if word in supply_names else "0" if word == "vss" else word for word in words[1:]]
        found[words[0].lower()] = tuple(nets)
    return found


def top_body(text):
    start = text.index(".subckt hunil_rx")
    body = text[start:text.index(".ends", start)]
    return "\n".join(body.splitlines()[1:])


def deck_top(text):
    start = text.index("* receiver, wired as hunil_rx")
    return text[start:text.index(".control", start)]


def test_standby_top_matches_receiver():
    supplies = {"vdd", "vdd_bias", "vdd_limiter", "vdd_regen", "vdd_vco", "vdd_pd", "vdd_comp"}
    top = connections(top_body((ROOT / "ip/hunil_rx.spice").read_text()), supplies)
    deck = connections(deck_top((ROOT / "benches/standby.spice").read_text()), supplies)
    assert {"xbias", "xlimiter", "xregen", "xvco", "xpd", "xfilter", "xcomp", "cw_lim"} <= top.keys()
    for name, nets in top.items():
        assert deck.get(name) == nets, name


def test_rewired_block_is_caught():
    supplies = {"vdd", "vdd_bias"}
    text = top_body((ROOT / "ip/hunil_rx.spice").read_text())
    changed = text.replace("xregen vdd vss en lim ref", "xregen vdd vss en lim up")
    assert connections(changed, supplies) != connections(text, supplies)
