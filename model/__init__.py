# Chopper DDA amplifier model
