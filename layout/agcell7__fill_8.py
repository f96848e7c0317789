from agcell7.layout import Cell


def build():
    return Cell("agcell7__fill_8", sites=8)
