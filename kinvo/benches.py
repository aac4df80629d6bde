"""Post-processing of each bench's wrdata output, one function a bench."""

import os

from kinvo import measure


def _read(folder, name):
    return measure.load(os.path.join(folder, name))


POSTS = {}
