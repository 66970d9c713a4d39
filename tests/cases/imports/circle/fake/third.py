# ------------------------------------------------------------------------------
# third.py : closes the circle back to first
# ------------------------------------------------------------------------------

import fake.first


def finish():
    return fake.first.ROOT
