# Plot output


def save_small(figure, path):
    """Write a figure as a PNG of 32 colours, small enough to keep in the repository."""
    import matplotlib.pyplot as plt
    from PIL import Image

    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    Image.open(path).convert("P", palette=Image.ADAPTIVE, colors=32).save(path, optimize=True)
