class CharacterizeError(RuntimeError):
    pass
