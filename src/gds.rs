use crate::draw::{Drawing, METAL1_TEXT};
use crate::{Error, Result};
use gds21::{GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};
use std::path::Path;

// Fixed dates keep rebuilt GDS byte-identical.
fn fixed_dates() -> GdsDateTimes {
    let start = chrono::NaiveDate::from_ymd_opt(2000, 1, 1).and_then(|date| date.and_hms_opt(0, 0, 0)).expect("a valid date");
    GdsDateTimes { modified: start, accessed: start }
}

/// The drawing as one GDS structure in nanometre database units.
pub fn write(drawing: &Drawing, path: &Path) -> Result<()> {
    let mut cell = GdsStruct::new(drawing.name.clone());
    cell.dates = fixed_dates();
    for (layer, rect) in &drawing.shapes {
        let (number, datatype) = layer.gds();
        let corners = [(rect.x0, rect.y0), (rect.x1, rect.y0), (rect.x1, rect.y1), (rect.x0, rect.y1), (rect.x0, rect.y0)];
        let xy = corners.iter().map(|&(x, y)| GdsPoint::new(x as i32, y as i32)).collect();
        cell.elems.push(GdsElement::GdsBoundary(GdsBoundary { layer: number, datatype, xy, ..Default::default() }));
    }
    for pin in &drawing.pins {
        cell.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: pin.name.clone(),
            layer: METAL1_TEXT.0,
            texttype: METAL1_TEXT.1,
            xy: GdsPoint::new(pin.label.0 as i32, pin.label.1 as i32),
            ..Default::default()
        }));
    }
    let mut library = GdsLibrary::new("flatch");
    library.dates = fixed_dates();
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.structs.push(cell);
    library.save(path).map_err(|problem| Error(format!("{}: can't write GDS: {problem:?}", path.display())))
}
