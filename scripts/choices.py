# Choices of make bench and make model

RANGES = {"narrow": 0, "wide": 1}
INPUTS = {"impulse": 0, "edge": 1, "uniform": 2, "step": 3}
CORNERS = ("tt", "ss_cold", "ff_hot")
MODES = ("surround", "smooth", "raw")
NODES = 16


def problems(args):
    """What is wrong with RANGE, INPUT, NODE, CORNER and MODE, in make's words."""
    found = []
    if args.range not in RANGES:
        found.append(f"RANGE={args.range} is not one of {', '.join(RANGES)}")
    if args.input not in INPUTS:
        found.append(f"INPUT={args.input} is not one of {', '.join(INPUTS)}")
    if not args.node.isdigit() or not 1 <= int(args.node) <= NODES:
        found.append(f"NODE={args.node} is not a node from 1 to {NODES}")
    if args.corner not in CORNERS:
        found.append(f"CORNER={args.corner} is not one of {', '.join(CORNERS)}")

    # make bench has no MODE yet
    mode = getattr(args, "mode", MODES[0])
    if mode not in MODES:
        found.append(f"MODE={mode} is not one of {', '.join(MODES)}")
    return found
