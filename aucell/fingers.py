"""The fingers of the word-line driver's pull-up, which its schematic and its layout both draw."""

from aucell.sizing import GRID_NM, MIN_WIDTH_UM, Sizing, SizingError


def equal_fingers(key: str, width_nm: int, widest_nm: int) -> tuple[int, int]:
    """The fewest fingers of equal width on the grid, each no wider than widest_nm, and their width in nm."""
    narrowest = round(MIN_WIDTH_UM * 1000)
    for count in range(1, width_nm // narrowest + 1):
        if width_nm % (count * GRID_NM) == 0 and width_nm // count <= widest_nm:
            return count, width_nm // count
    raise SizingError(f"{key} = {width_nm / 1000} um cannot be drawn as fingers of equal width "
                      f"from {narrowest / 1000} to {widest_nm / 1000} um in the row pitch")


# The least row pitch, the cell's height at the least lengths, where the n-well's enclosure of the
# n-tap sets it. A taller row of longer devices keeps the same fingers, so the schematic needs no drawing.
ROW_PITCH_NM = 1550

# In half the pitch, each finger keeps half of poly.2 and difftap.3 from the row's edge, and the gate
# bar of SELB (poly.1a, poly.4 from the diffusion) runs above it. That leaves 0.890 um.
WIDEST_FINGER_NM = 2 * min(ROW_PITCH_NM // 2 - 210 // 2 - 75 - 150, ROW_PITCH_NM // 2 - 270 // 2)


def pull_up_fingers(sizing: Sizing) -> tuple[int, int]:
    """The finger count and finger width in nm of MPU."""
    return equal_fingers("wpu", round(sizing.wpu * 1000), WIDEST_FINGER_NM)
