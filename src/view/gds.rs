// ---------------------------------------------------------------------------
// gds.rs    GDSII view on gds21
// ---------------------------------------------------------------------------

use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};

use crate::geom::{Layout, Rect};
use crate::pdk;

fn boundary((layer, datatype): (i16, i16), rect: &Rect) -> GdsElement {
    let (x0, y0, x1, y1) = (rect.x0.0 as i32, rect.y0.0 as i32, rect.x1.0 as i32, rect.y1.0 as i32);
    GdsElement::GdsBoundary(GdsBoundary {
        layer,
        datatype,
        xy: GdsPoint::vec(&[(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)]),
        ..Default::default()
    })
}

/// One top cell holding every shape; each pin is a shape on the metal's
/// pin purpose with its label at the centre.
pub fn write(name: &str, layout: &Layout) -> Result<Vec<u8>, String> {
    let mut cell = GdsStruct::new(name);
    for shape in &layout.shapes {
        cell.elems.push(boundary(shape.layer.gds, &shape.rect));
    }
    for pin in &layout.pins {
        let purpose = pdk::pin_purpose(pin.layer);
        cell.elems.push(boundary(purpose, &pin.rect));
        cell.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: pin.name.clone(),
            layer: purpose.0,
            texttype: purpose.1,
            xy: GdsPoint::new(pin.rect.center_x().0 as i32, pin.rect.center_y().0 as i32),
            ..Default::default()
        }));
    }

    let mut library = GdsLibrary::new("spoolsizer");
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.structs.push(cell);
    // fixed dates keep the file the same from build to build
    library.set_all_dates(&[70, 1, 1, 0, 0, 0]);
    let mut bytes = Vec::new();
    library.write(&mut bytes).map_err(|error| format!("GDS write failed: {error:?}"))?;
    Ok(bytes)
}
