"""Compare a bench's hand copy of part of a block with the block's schematic netlist, device for
device (nodes after renaming, model and parameters). Used by the copy tests of tb/bsw_loop.sp and
tb/blocks/bsw_pump.sp, whose decks copy inner parts of mirto_bsw_drv."""


def devices(text, prefix):
    """name -> (nodes, model and parameters) for every line whose name starts with prefix."""
    found = {}
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith(prefix):
            continue
        first_param = next((i for i, w in enumerate(words) if "=" in w), len(words))
        found[words[0].lower()] = (words[1:first_param - 1], words[first_param - 1:])
    return found


def mismatches(netlist_text, deck_text, names, copy_prefix, fixed, net_prefix, broken=None):
    """The differences (empty: equal). names: schematic device -> its name in the copy; fixed:
    block net -> the copy's net (others get net_prefix); broken: (device, node index) -> net."""
    broken = broken or {}
    sch = devices(netlist_text, "x")
    copy = devices(deck_text, copy_prefix)
    problems = []
    for name, copy_name in names.items():
        key = f"x{name.lower()}"
        if key not in sch:
            problems.append(f"{name}: not in the schematic's netlist")
            continue
        if copy_name not in copy:
            problems.append(f"{name}: no {copy_name} in the deck")
            continue
        nodes, params = sch[key]
        want = [broken.get((name, k), fixed.get(n, f"{net_prefix}{n}")) for k, n in enumerate(nodes)]
        got_nodes, got_params = copy[copy_name]
        if got_nodes != want:
            problems.append(f"{name}: nodes {got_nodes} in the deck, {want} from the schematic")
        if sorted(p.lower() for p in got_params) != sorted(p.lower() for p in params):
            problems.append(f"{name}: {got_params} in the deck, {params} in the schematic")
    return problems
