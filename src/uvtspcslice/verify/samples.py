"""The least number of samples each function check must compare (spec [samples]): a bench
that compared one fewer checked too little and fails, whatever it found."""
from __future__ import annotations

from ..library import CellSpec
from ..spec import spec


def least(kind: str, cell: CellSpec | None = None, words: int | None = None) -> int:
    """clocked: samples.clocked_per_state (E and H) for every ordered pair of input vectors
    of `cell`; comb: samples.comb_min; ff: samples.ff_min; macro: samples.macro_min_per_line
    for each of `words` word lines and SO."""
    if kind == "clocked":
        if cell is None:
            raise ValueError("the clocked least needs the cell")
        return int(spec("samples.clocked_per_state")) * (2 ** len(cell.inputs)) ** 2
    if kind == "comb":
        return int(spec("samples.comb_min"))
    if kind == "ff":
        return int(spec("samples.ff_min"))
    if kind == "macro":
        if words is None:
            raise ValueError("the macro least needs its word lines")
        return int(spec("samples.macro_min_per_line")) * (words + 1)
    raise ValueError(f"sample kind {kind!r}: clocked, comb, ff or macro")


def problem(compared: int, want: int) -> str | None:
    """None when at least `want` samples were compared."""
    return None if compared >= want else f"{compared} samples compared, fewer than {want} (spec [samples])"
