# ==================================================================
# layout_png.py  Picture of a GDS layout for the documents
# ==================================================================

import argparse

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description="Write a PNG picture of a GDS file.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--size", type=int, default=900)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.png, args.size, args.size)


if __name__ == "__main__":
    main()
