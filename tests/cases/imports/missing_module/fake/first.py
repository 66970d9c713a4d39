# ------------------------------------------------------------------------------
# first.py : imports a module that the package does not hold
# ------------------------------------------------------------------------------

from fake.absent import value
