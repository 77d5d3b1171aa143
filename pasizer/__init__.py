"""Sizing, netlists and layout of the onenodepasizer OOK power amplifier."""

KITS = ("ihp-sg13g2",)


class PasizerError(Exception):
    """An input that the tool refuses, with a message for the user."""


def check_kit(kit):
    if kit not in KITS:
        raise PasizerError(f"kit '{kit}' is not supported; this tool knows {', '.join(KITS)}")
    return kit
