"""Danvera: measurement and model code of the switched-capacitor power amplifier."""
