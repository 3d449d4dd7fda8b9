"""Characterisation of the extracted cells in ngspice"""


class CharacteriseError(RuntimeError):
    pass
