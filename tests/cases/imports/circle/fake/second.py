# ------------------------------------------------------------------------------
# second.py : imports third inside a function only
# ------------------------------------------------------------------------------

def start():
    from fake.third import finish
    return finish()
