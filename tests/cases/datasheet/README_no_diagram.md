# amplifier

No picture here.
