# ----------------------------------------------------------------------------
# geometry.py: connected groups of shapes
# ----------------------------------------------------------------------------


def connected(items, joined):
    """Group label of each item, where joined(a, b) links two items into one group."""
    parent = list(range(len(items)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for first in range(len(items)):
        for second in range(first + 1, len(items)):
            if joined(items[first], items[second]):
                parent[root(first)] = root(second)
    return [root(index) for index in range(len(items))]
