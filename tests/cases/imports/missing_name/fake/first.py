# ------------------------------------------------------------------------------
# first.py : imports a name that is neither a module nor bound in the package
# ------------------------------------------------------------------------------

from fake import absent
