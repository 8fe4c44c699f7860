"""The stimuli module of each kind of cell that function.toml names."""

from persistcells.characterise import flop, latch

MODULES = {"latch": latch, "flop": flop}


def of(cell):
    try:
        return MODULES[cell.kind]
    except KeyError:
        raise ValueError(f"{cell.name}: kind {cell.kind} has no stimuli") from None
