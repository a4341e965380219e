//! Views written from the cell descriptions: SPICE and GDS.

use std::path::Path;

use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsStructRef, GdsTextElem, GdsUnits};

use crate::cells::Library;
use crate::layout::Coord;
use crate::Error;

/// Written into every GDS so that two builds give the same bytes.
const FIXED_DATE: [i16; 6] = [126, 1, 1, 0, 0, 0];

fn point(x: Coord, y: Coord) -> Result<GdsPoint, Error> {
    let fit = |v: Coord| i32::try_from(v).map_err(|_| Error::Design(format!("coordinate {v} nm does not fit a GDS record")));
    Ok(GdsPoint::new(fit(x)?, fit(y)?))
}

pub fn gds(library: &Library, top: &str) -> Result<GdsLibrary, Error> {
    let mut gds = GdsLibrary::new(top);
    gds.units = GdsUnits::new(1e-3, 1e-9);
    for cell in library.hierarchy(top)? {
        let mut structure = GdsStruct::new(cell.name.clone());
        for shape in &cell.shapes {
            let r = shape.rect;
            let xy = vec![point(r.x0, r.y0)?, point(r.x1, r.y0)?, point(r.x1, r.y1)?, point(r.x0, r.y1)?, point(r.x0, r.y0)?];
            structure.elems.push(GdsElement::GdsBoundary(GdsBoundary {
                layer: shape.layer.number,
                datatype: shape.layer.datatype,
                xy,
                ..Default::default()
            }));
        }
        for label in &cell.labels {
            structure.elems.push(GdsElement::GdsTextElem(GdsTextElem {
                string: label.text.clone(),
                layer: label.layer.number,
                texttype: label.layer.datatype,
                xy: point(label.at.x, label.at.y)?,
                ..Default::default()
            }));
        }
        for instance in &cell.instances {
            structure.elems.push(GdsElement::GdsStructRef(GdsStructRef {
                name: instance.cell.clone(),
                xy: point(instance.at.x, instance.at.y)?,
                ..Default::default()
            }));
        }
        gds.structs.push(structure);
    }
    gds.set_all_dates(&FIXED_DATE);
    Ok(gds)
}

pub fn gds_bytes(library: &Library, top: &str) -> Result<Vec<u8>, Error> {
    let mut bytes = Vec::new();
    gds(library, top)?.write(&mut bytes).map_err(|e| Error::Design(format!("GDS of {top}: {e:?}")))?;
    Ok(bytes)
}

pub fn write_gds(library: &Library, top: &str, path: &Path) -> Result<(), Error> {
    crate::write_file(path, &gds_bytes(library, top)?)
}

pub fn write_spice(library: &Library, top: &str, path: &Path) -> Result<(), Error> {
    crate::write_file(path, crate::spice::netlist(library, top)?.as_bytes())
}
