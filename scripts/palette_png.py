# The PNG writer of the pictures of doc/ that scripts/assist_window.py, array_plan.py and
# peer_butterflies.py draw.

import io
from pathlib import Path

from PIL import Image
from PIL.PngImagePlugin import PngInfo

# Line plots hold few colours, and a palette of 64 keeps each picture to about a third of its
# size in full colour with no change that the eye can see.
COLOURS = 64
LARGEST_BYTES = 100_000


def save(figure, out, dpi: int, software: str) -> Path:
    """Write the figure as a palette PNG, and refuse one larger than LARGEST_BYTES."""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=dpi)
    image = Image.open(buffer).convert("RGB").quantize(COLOURS)
    info = PngInfo()
    info.add_text("Software", software)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    image.save(out, format="png", optimize=True, pnginfo=info)
    size = out.stat().st_size
    if size > LARGEST_BYTES:
        raise ValueError(f"{out} takes {size} bytes, more than {LARGEST_BYTES}")
    return out
