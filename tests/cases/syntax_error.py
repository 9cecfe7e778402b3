NAME = "case_syntax_error"
def schematic(:
    pass
