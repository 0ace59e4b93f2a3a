* no devices, the ramp decks use only sources and resistors
