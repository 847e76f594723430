clean_all:
