"""Writers of the plain ngspice decks that signoff runs."""

from beacon_weights.benches import segment


def write(spec, kit, result, folder):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "segment.sp"
    path.write_text(segment.deck(spec, result))
    return [path]
