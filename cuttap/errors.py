# ==============================================================================
# errors.py          errors that stop a command with a message
# ==============================================================================


class CuttapError(Exception):
    """An input or a run that the command can't go on from."""


def input_error(path, key, reason):
    return CuttapError(f"{path}: {key}: {reason}")
