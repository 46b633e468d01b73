class AlkError(Exception):
    pass


class KitError(AlkError):
    pass


class DescriptionError(AlkError):
    pass


class LayoutError(AlkError):
    pass
